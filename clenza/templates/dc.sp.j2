* lna dc bench: supply current enabled and disabled, least saturation margin of the core devices
* Written by clenza netlist from {{ source }}; do not edit.
xdut inp inn outp outn en ibias vdd 0 lna
vdd vdd 0 {vdd}
ven en 0 {vdd}
vota vdd ibias 0

* application circuit: 500 ohm sources through 100 pF, 100 fF loads
rsp ap 0 500
rsn an 0 500
ccp ap inp 100p
ccn an inn 100p
clp outp 0 100f
cln outn 0 100f

* Replicas of one instance of each core device sit at the same terminal voltages as the block's
* own, so that their vdsat can be read on the extracted netlist, whose devices are renamed.
{%- for replica in replicas %}
{%- set dev = devices[replica.role] %}
{%- for node, copied in replica.copies %}
e{{ node }} {{ node }} 0 {{ copied }} 0 1
{%- endfor %}
x{{ replica.name }} {{ replica.nodes | join(" ") }} 0 sky130_fd_pr__{{ dev.model }} w={{ fmt(dev.w * dev.nf) }} l={{ fmt(dev.l) }} nf={{ dev.nf }}
{%- endfor %}

.control
set width=200
op
let idd_ua = -i(vdd) * 1e6
let iota_ua = i(vota) * 1e6
{%- for replica in replicas %}
let m_{{ replica.name }} = v({{ replica.nodes[0] }}) - v({{ replica.nodes[2] }}) - @m.x{{ replica.name }}.msky130_fd_pr__{{ devices[replica.role].model }}[vdsat]
{%- endfor %}
let least = m_{{ replicas[0].name }}
{%- for replica in replicas[1:] %}
if m_{{ replica.name }} < least
  let least = m_{{ replica.name }}
end
{%- endfor %}
let sat_margin_mv = 1000 * least
{%- for replica in replicas %}
let sat_{{ replica.name }}_mv = 1000 * m_{{ replica.name }}
{%- endfor %}
print idd_ua iota_ua sat_margin_mv
print {% for replica in replicas %}sat_{{ replica.name }}_mv{{ " " if not loop.last }}{% endfor %}
alter ven dc 0
op
let ipd_na = -i(vdd) * 1e9
print ipd_na
.endc
.end
