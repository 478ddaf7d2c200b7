# A sizing whose tail current is not a number
kit = "ihp-sg13g2"

[ota]
ibias_ua = 10.0
tail_ua = 4O.0
