* clenza table: {{ device }} at {{ corner.name }}, L {{ length }} um, two {{ finger }} um fingers
* Written by clenza tables; each line of table.txt is one bias point.
.lib {{ library }} {{ corner.process }}
.temp {{ corner.temp }}

vg g 0 dc 0 ac 1
vd d 0 dc 0 ac 0
vs s 0 dc 0 ac 0
vb b 0 dc 0 ac 0
vsense d dd 0
xm1 dd g s b sky130_fd_pr__{{ device }} w={{ width }} l={{ length }} nf=2
+ ad={{ ad }} as={{ as_ }} pd={{ pd }} ps={{ ps }}

* the drain current as a voltage, so the noise run reads S_id in A^2/Hz
hout o 0 vsense 1

.control
set num_threads=1
let omega = 2*pi*{{ frequency }}

foreach body {{ body_values }}
  alter vb dc=$body

  foreach drain {{ drain_values }}
    alter vd dc=$drain
    let k = 0
    while k < {{ gate_count }}
      let gate = {{ sign }}k*{{ gate_step }}
      alter vg dc=gate
      noise v(o) vg lin 1 {{ frequency }} {{ frequency }} 1
      echo "point $body $drain $&gate {% for name in parameters %}$&@m.xm1.msky130_fd_pr__{{ device }}[{{ name }}] {% endfor %}$&onoise.m.xm1.msky130_fd_pr__{{ device }}.id $&onoise.m.xm1.msky130_fd_pr__{{ device }}.1overf" >> table.txt

      * Capacitances from the terminal currents of one ac run per driven terminal. The BSIM4
      * instance's cgs and cgd leave out the overlap, which is a large part of Cgd.
      alter vg acmag=0
      alter vs acmag=1
      ac lin 1 {{ frequency }} {{ frequency }}
      let value = imag(i(vg))/omega
      echo "cgs $body $drain $&gate $&value" >> table.txt
      let value = -imag(i(vsense))/omega
      echo "cds $body $drain $&gate $&value" >> table.txt
      alter vs acmag=0
      alter vd acmag=1
      ac lin 1 {{ frequency }} {{ frequency }}
      let value = imag(i(vg))/omega
      echo "cgd $body $drain $&gate $&value" >> table.txt
      let value = imag(i(vs))/omega
      echo "csd $body $drain $&gate $&value" >> table.txt
      alter vd acmag=0
      alter vb acmag=1
      ac lin 1 {{ frequency }} {{ frequency }}
      let value = imag(i(vg))/omega
      echo "cgb $body $drain $&gate $&value" >> table.txt
      let value = imag(i(vs))/omega
      echo "csb $body $drain $&gate $&value" >> table.txt
      * vsense carries the current into the drain
      let value = -imag(i(vsense))/omega
      echo "cdb $body $drain $&gate $&value" >> table.txt
      alter vb acmag=0
      alter vg acmag=1
      ac lin 1 {{ frequency }} {{ frequency }}
      let value = -imag(i(vsense))/omega
      echo "cdg $body $drain $&gate $&value" >> table.txt
      let value = imag(i(vs))/omega
      echo "csg $body $drain $&gate $&value" >> table.txt
      destroy all
      let k = k + 1
    end
  end

  * gd0, the output conductance at zero drain bias
  alter vd dc=0
  let k = 0
  while k < {{ gate_count }}
    let gate = {{ sign }}k*{{ gate_step }}
    alter vg dc=gate
    op
    echo "zero $body $&gate $&@m.xm1.msky130_fd_pr__{{ device }}[gds]" >> table.txt
    destroy all
    let k = k + 1
  end
end
echo "done" >> table.txt
.endc
.end
