* second measurement of S_id: {device} at {corner}, drain fed through a noiseless {load:g} ohm resistor
.lib {library} {process}
.temp {temp}

vg g 0 dc {gate} ac 1
vb b 0 dc 0
vs supply 0 dc {supply}
rl supply dd {load:g} noisy=0
xm1 dd g 0 b sky130_fd_pr__{device} {sizes}

.control
set num_threads=1
op
echo "drain $&v(dd)" >> out.txt
echo "id $&@m.xm1.msky130_fd_pr__{device}[id]" >> out.txt
echo "gds $&@m.xm1.msky130_fd_pr__{device}[gds]" >> out.txt

* only the total at the drain, not the device's own noise components
noise v(dd) vg lin 1 {frequency} {frequency} 1
echo "onoise $&onoise_spectrum" >> out.txt
.endc
.end
