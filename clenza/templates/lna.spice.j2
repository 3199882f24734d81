* lna: 433 MHz capacitor cross-coupled common-gate LNA, nfet_01v8_lvt input pair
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
{#- Stacked slices: each input finger and its cascode finger with their own cascode node. #}
{%- macro slices(side, here) %}
{%- set m1 = devices["m1"] %}
{%- set m2 = devices["m2"] %}
{%- set s = side | lower %}
{%- for source, drain, cascode_source, cascode_drain in stacked(m1.w, m1.count) %}
XM1{{ side }}_{{ loop.index0 }} d1{{ s }}_{{ loop.index0 }} g{{ s }} {{ here }} vss sky130_fd_pr__{{ m1.model }} w={{ fmt(m1.w) }} l={{ fmt(m1.l) }} nf=1
+ ad={{ fmt(drain.area) }} as={{ fmt(source.area) }} pd={{ fmt(drain.perimeter) }} ps={{ fmt(source.perimeter) }}
XM2{{ side }}_{{ loop.index0 }} out{{ s }} vcore d1{{ s }}_{{ loop.index0 }} vss sky130_fd_pr__{{ m2.model }} w={{ fmt(m2.w) }} l={{ fmt(m2.l) }} nf=1
+ ad={{ fmt(cascode_drain.area) }} as={{ fmt(cascode_source.area) }} pd={{ fmt(cascode_drain.perimeter) }} ps={{ fmt(cascode_source.perimeter) }}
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

* tail reference, gate bias and the OTA bias sink
{{- fet("MPT", "mpt", "ntr", "pb", "vcore", "vcore") }}
{{- fet("MTR", "mtr", "ntr", "ntr", "rtr", "vss") }}
{{- res("RTR", "rtr", "rtr", "vss") }}
{{- cap("CDT", "cdec", "ntr", "vss") }}
{{- fet("MPV", "mpv", "vb", "pb", "vcore", "vcore") }}
{{- fet("MVB", "mvb", "vb", "vb", "vbs", "vss") }}
{{- res("RVB", "rvb", "vbs", "vss") }}
{{- fet("MOTA", "mota", "ibias_ota", "nb", "vss", "vss") }}
{% for side, here, there in (("P", "inp", "inn"), ("N", "inn", "inp")) %}
{%- set s = side | lower %}
* {{ here }} half
{{- slices(side, here) }}
{{- fet("MT" ~ side, "mt", here, "ntr", "t" ~ s, "vss", inner="d") }}
{{- res("RD" ~ side, "rd", "t" ~ s, "vss") }}
{{- res("RL" ~ side, "rl", "vcore", "out" ~ s) }}
{{- res("RB" ~ side, "rb", "g" ~ s, "vb") }}
{{- cap("CC" ~ side, "cc", "g" ~ s, there) }}
{% endfor %}
.ends lna
