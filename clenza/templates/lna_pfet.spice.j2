* lna: 433 MHz capacitor cross-coupled common-gate LNA, pfet_01v8_lvt input pair
* Written by clenza netlist from {{ source }}; do not edit.
{#- Junctions as Magic's generator draws them: nf + 1 diffusion strips of 0.29 um, each of area
    0.29 w and perimeter 2 (w + 0.29), alternating between the terminals. The drain takes the even
    strips, the two outer ones among them, unless the layout puts it on the odd, inner ones
    (inner = "d"). #}
{%- macro fet(name, role, d, g, s, b, inner="s") %}
{%- set dev = devices[role] %}
{%- set outer_strips = dev.nf // 2 + 1 %}
{%- set inner_strips = (dev.nf + 1) // 2 %}
{%- set drain_strips = inner_strips if inner == "d" else outer_strips %}
{%- set source_strips = outer_strips if inner == "d" else inner_strips %}
{%- for k in range(dev.count) %}
X{{ name }}{% if dev.count > 1 %}_{{ k }}{% endif %} {{ d }} {{ g }} {{ s }} {{ b }} sky130_fd_pr__{{ dev.model }} w={{ fmt(dev.w * dev.nf) }} l={{ fmt(dev.l) }} nf={{ dev.nf }}
+ ad={{ fmt(drain_strips * 0.29 * dev.w) }} as={{ fmt(source_strips * 0.29 * dev.w) }} pd={{ fmt(drain_strips * 2 * (dev.w + 0.29)) }} ps={{ fmt(source_strips * 2 * (dev.w + 0.29)) }}
{%- endfor %}
{%- endmacro %}
{%- macro res(name, role, a, b) %}
{%- set r = resistors[role] %}
{%- if r.tag is none %}
X{{ name }} {{ a }} {{ b }} vss sky130_fd_pr__res_{{ r.kind }} w={{ fmt(r.w) }} l={{ fmt(r.l) }}
{%- else %}
X{{ name }} {{ a }} {{ b }} vss sky130_fd_pr__res_{{ r.kind }}_{{ r.tag }} l={{ fmt(r.l) }}
{%- endif %}
{%- endmacro %}
{%- macro cap(name, role, top, bottom) %}
{%- set c = capacitors[role] %}
X{{ name }} {{ top }} {{ bottom }} sky130_fd_pr__cap_mim_m3_1 w={{ fmt(c.w) }} l={{ fmt(c.l) }}
{%- endmacro %}

.subckt lna inp inn outp outn en ibias_ota vdd vss

* enable inverter and header, the only devices on the ungated rail
{{- fet("MIP", "mip", "enb", "en", "vdd", "vdd") }}
{{- fet("MIN", "min", "enb", "en", "vss", "vss") }}
{{- fet("MH", "mh", "vcore", "enb", "vdd", "vdd") }}

* constant-gm bias generator with start-up
{{- fet("MBN", "mbn", "nb", "nb", "vss", "vss") }}
{{- fet("MBK", "mbk", "pb", "nb", "rs", "vss") }}
{{- res("RBIAS", "rbias", "rs", "vss") }}
{{- fet("MBP", "mbp", "pb", "pb", "vcore", "vcore") }}
{{- fet("MBM", "mbp", "nb", "pb", "vcore", "vcore") }}
{{- fet("MSU", "msu", "st", "vss", "vcore", "vcore") }}
{{- fet("MSD", "msd", "st", "nb", "vss", "vss") }}
{{- fet("MSI", "msi", "pb", "st", "nb", "vss") }}

* tail reference and gate bias on the core rail, fed by sinks from nb, and the OTA bias sink
{{- fet("MPT", "mpt", "ntr", "nb", "vss", "vss") }}
{{- fet("MTR", "mtr", "ntr", "ntr", "rtr", "vcore") }}
{{- res("RTR", "rtr", "vcore", "rtr") }}
{{- cap("CDT", "cdec", "vcore", "ntr") }}
{{- fet("MPV", "mpv", "vb", "nb", "vss", "vss") }}
{{- fet("MVB", "mvb", "vb", "vb", "vbs", "vcore") }}
{{- res("RVB", "rvb", "vcore", "vbs") }}
{{- fet("MOTA", "mota", "ibias_ota", "nb", "vss", "vss") }}
{% for side, here, there in (("P", "inp", "inn"), ("N", "inn", "inp")) %}
{%- set s = side | lower %}
* {{ here }} half
{{- fet("M1" ~ side, "m1", "d1" ~ s, "g" ~ s, here, "vcore", inner="d") }}
{{- fet("M2" ~ side, "m2", "out" ~ s, "vss", "d1" ~ s, "vcore") }}
{{- fet("MT" ~ side, "mt", here, "ntr", "t" ~ s, "vcore", inner="d") }}
{{- res("RD" ~ side, "rd", "vcore", "t" ~ s) }}
{{- res("RL" ~ side, "rl", "out" ~ s, "vss") }}
{{- res("RB" ~ side, "rb", "g" ~ s, "vb") }}
{{- cap("CC" ~ side, "cc", "g" ~ s, there) }}
{% endfor %}
.ends lna
