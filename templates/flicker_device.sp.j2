* flicker_device: one {{ device }} of {{ width_um }} um by {{ length_um }} um in {{ fingers }} fingers at {{ current_ua }} uA
{#- The drain is held by vd and its short-circuit current is read through the
    noiseless hs, so the input-referred noise is the gate-referred density of
    the device alone. A PMOS is biased with negative voltages on its source at 0. #}
vg g 0 dc 0 ac 1
vd d 0 dc {{ drain_v }}
vb b 0 dc {{ bulk_v }}
xm d g 0 b {{ device }} w={{ width_um }}u l={{ length_um }}u ng={{ fingers }}
hs out 0 vd 1

.control
* Find the gate voltage of the drain current
dc vg 0 {{ gate_stop_v }} {{ gate_step_v }}
meas dc gate_v find v(g) when i(vd)={{ source_current_a }}
alter vg dc = $&gate_v

* Operating point at that gate voltage
op
let point_id = abs(i(vd))
let point_gm = abs(@n.xm.n{{ device }}[gm])
let point_sfl = abs(@n.xm.n{{ device }}[sfl])
let point_sid = abs(@n.xm.n{{ device }}[sid])
print point_id point_gm point_sfl point_sid

* Gate-referred density over the flicker and white bands
noise v(out) vg dec {{ points_per_decade }} {{ start_hz }} {{ stop_hz }}
setplot noise1
let density = inoise_spectrum
set wr_singlescale
set wr_vecnames
wrdata flicker.txt density
.endc
.end
