* clenza passives: resistors, MIM capacitor and junctions at {{ corner.name }}
* Written by clenza passives; each line of passives.txt is one measurement.
{{ header }}
* resistors: {{ sense }} V across for R, both ends driven for the capacitance to body
{% for resistor in resistors -%}
vr_{{ resistor.name }} r_{{ resistor.name }} 0 dc {{ sense }}
xr_{{ resistor.name }} r_{{ resistor.name }} 0 0 sky130_fd_pr__res_{{ resistor.kind }}_{{ resistor.tag }} l={{ resistor.length }}
vc_{{ resistor.name }} c_{{ resistor.name }} 0 dc 0 ac 1
xc_{{ resistor.name }} c_{{ resistor.name }} c_{{ resistor.name }} 0 sky130_fd_pr__res_{{ resistor.kind }}_{{ resistor.tag }} l={{ resistor.length }}
{% endfor %}
* diffusion resistors: {{ sense }} V across for R; for the capacitance both ends held at 0 and the
* body on bn, which the junctions' sweep reverses and drives
{% for diffusion in diffusions -%}
vdr_{{ diffusion.name }} dr_{{ diffusion.name }} 0 dc {{ sense }}
xdr_{{ diffusion.name }} dr_{{ diffusion.name }} 0 0 sky130_fd_pr__res_{{ diffusion.kind }} w={{ diffusion.w }} l={{ diffusion.length }}
vdc_{{ diffusion.name }} dc_{{ diffusion.name }} 0 0
xdc_{{ diffusion.name }} dc_{{ diffusion.name }} dc_{{ diffusion.name }} bn sky130_fd_pr__res_{{ diffusion.kind }} w={{ diffusion.w }} l={{ diffusion.length }}
{% endfor %}
* MIM capacitors
{% for mim in mims -%}
vm_{{ mim.name }} m_{{ mim.name }} 0 dc 0 ac 1
xm_{{ mim.name }} m_{{ mim.name }} 0 sky130_fd_pr__cap_mim_m3_1 w={{ mim.w }} l={{ mim.l }}
{% endfor %}
* Junctions: gate, source and drain at 0, the body reversed and driven. The nfets' body sits
* below them and the pfets' above.
vbn bn 0 dc 0 ac 1
vbp bp 0 dc 0 ac 1
{% for junction in junctions -%}
vs_{{ junction.name }} s_{{ junction.name }} 0 0
vd_{{ junction.name }} d_{{ junction.name }} 0 0
xj_{{ junction.name }} d_{{ junction.name }} 0 s_{{ junction.name }} {{ junction.body }} sky130_fd_pr__{{ junction.model }} w={{ junction.width }} l={{ junction.length }} nf={{ junction.fingers }}
+ ad={{ junction.ad }} as={{ junction.as_ }} pd={{ junction.pd }} ps={{ junction.ps }}
{% endfor %}
.control
set num_threads=1
let omega = 2*pi*{{ frequency }}

op
{% for resistor in resistors -%}
let value = -{{ sense }}/i(vr_{{ resistor.name }})
echo "resistor {{ resistor.kind }} {{ resistor.tag }} {{ resistor.length }} $&value" >> passives.txt
{% endfor -%}
{% for diffusion in diffusions -%}
let value = -{{ sense }}/i(vdr_{{ diffusion.name }})
echo "dres {{ diffusion.kind }} {{ diffusion.w }} {{ diffusion.length }} $&value" >> passives.txt
{% endfor -%}
destroy all

ac lin 1 {{ frequency }} {{ frequency }}
{% for resistor in resistors -%}
let value = -imag(i(vc_{{ resistor.name }}))/omega
echo "rcap {{ resistor.kind }} {{ resistor.tag }} {{ resistor.length }} $&value" >> passives.txt
{% endfor -%}
{% for mim in mims -%}
let value = -imag(i(vm_{{ mim.name }}))/omega
echo "mim {{ mim.w }} {{ mim.l }} $&value" >> passives.txt
{% endfor -%}
destroy all

* each line: ac currents of source and drain, then BSIM4's own capbs and capbd
foreach reverse {{ reverse }}
  let below = -$reverse
  alter vbn dc=below
  alter vbp dc=$reverse
  ac lin 1 {{ frequency }} {{ frequency }}
  {% for junction in junctions -%}
  let csource = imag(i(vs_{{ junction.name }}))/omega
  let cdrain = imag(i(vd_{{ junction.name }}))/omega
  echo "junction {{ junction.model }} {{ junction.geometry }} $reverse $&csource $&cdrain $&@m.xj_{{ junction.name }}.msky130_fd_pr__{{ junction.model }}[capbs] $&@m.xj_{{ junction.name }}.msky130_fd_pr__{{ junction.model }}[capbd]" >> passives.txt
  {% endfor -%}
  {% for diffusion in diffusions -%}
  let cbody = imag(i(vdc_{{ diffusion.name }}))/omega
  echo "dcap {{ diffusion.kind }} {{ diffusion.w }} {{ diffusion.length }} $reverse $&cbody" >> passives.txt
  {% endfor -%}
  destroy all
end
echo "done" >> passives.txt
.endc
.end
