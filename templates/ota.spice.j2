* ota: two-stage fully differential Miller OTA
{%- macro fet(name, d, g, s, b, grp) -%}
{%- set x = groups[grp] -%}
x{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} sg13_lv_{{ x.type }} w={{ x.w_um }}u l={{ x.l_um }}u ng={{ x.nf }} m={{ x.m }}
{%- endmacro %}
.subckt ota inp inn outp outn cmfb vbn ibias vdd vss

* bias: ibias sets vbn, and the stacked diode sets the cascode gate at ibias
{{ fet("mb2", "ibias", "ibias", "vbn", "vss", "cascode_bias") }}
{{ fet("mb1", "vbn", "vbn", "vss", "vss", "bias") }}

* first stage
{{ fet("m0", "tail", "vbn", "vss", "vss", "tail") }}
{{ fet("m1a", "ca", "inp", "tail", "vss", "input") }}
{{ fet("m1b", "cb", "inn", "tail", "vss", "input") }}
{{ fet("m2a", "o1a", "ibias", "ca", "vss", "cascode") }}
{{ fet("m2b", "o1b", "ibias", "cb", "vss", "cascode") }}

* loads: diode halves set the common mode, cross halves cancel them for the difference
{{ fet("m3a", "o1a", "o1a", "vdd", "vdd", "load") }}
{{ fet("m4a", "o1a", "o1b", "vdd", "vdd", "load") }}
{{ fet("m3b", "o1b", "o1b", "vdd", "vdd", "load") }}
{{ fet("m4b", "o1b", "o1a", "vdd", "vdd", "load") }}

* second stage, sinks driven by the CMFB
{{ fet("m6a", "outp", "o1a", "vdd", "vdd", "output") }}
{{ fet("m6b", "outn", "o1b", "vdd", "vdd", "output") }}
{{ fet("m7a", "outp", "cmfb", "vss", "vss", "sink") }}
{{ fet("m7b", "outn", "cmfb", "vss", "vss", "sink") }}

* Miller compensation with an always-on transmission gate as nulling resistor
{{ fet("mza", "o1a", "vss", "za", "vdd", "null_p") }}
{{ fet("mzc", "o1a", "vdd", "za", "vss", "null_n") }}
{{ fet("mzb", "o1b", "vss", "zb", "vdd", "null_p") }}
{{ fet("mzd", "o1b", "vdd", "zb", "vss", "null_n") }}
xcca za outp cap_cmim w={{ ota.cc_w_um }}u l={{ ota.cc_l_um }}u
xccb zb outn cap_cmim w={{ ota.cc_w_um }}u l={{ ota.cc_l_um }}u
.ends ota
