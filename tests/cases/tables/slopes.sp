* finite differences of the drain current: {device} at {corner}, steps of {step:g} V
.lib {library} {process}
.temp {temp}

vg g 0 dc {gate}
vb b 0 dc 0
vd dd 0 dc {drain}
xm1 dd g 0 b sky130_fd_pr__{device} {sizes}

.control
set num_threads=1

* gm at the table's Vds
alter vg dc={gate_low}
op
echo "gate_low $&i(vd)" >> out.txt
destroy all
alter vg dc={gate_high}
op
echo "gate_high $&i(vd)" >> out.txt
destroy all

* gd0 around zero drain bias
alter vg dc={gate}
alter vd dc={drain_low}
op
echo "drain_low $&i(vd)" >> out.txt
destroy all
alter vd dc={drain_high}
op
echo "drain_high $&i(vd)" >> out.txt
.endc
.end
