* gate charge: one terminal of the table's unit ramped by 10 mV in 1 ns, the terminal currents read
* The drain and source currents carry the conductive current too, so the terminal ramps back down
* after a plateau: over the same voltages the conductive part is the same and the displacement
* current changes sign.
.lib {library} {process}
.temp {temp}

vg g 0 {gate}
vd d 0 {drain}
vs s 0 {source}
vb b 0 {body}
xm1 d g s b sky130_fd_pr__{device} w={width} l={length} nf=2
+ ad={ad} as={as_} pd={pd} ps={ps}

.control
set num_threads=1
tran 5p 5n
meas tran gate_current avg i(vg) from=1.2n to=1.8n
echo "gate_current $&gate_current" >> charge.txt
meas tran drain_up avg i(vd) from=1.2n to=1.8n
meas tran drain_down avg i(vd) from=3.2n to=3.8n
echo "drain_current $&drain_up $&drain_down" >> charge.txt
meas tran source_up avg i(vs) from=1.2n to=1.8n
meas tran source_down avg i(vs) from=3.2n to=3.8n
echo "source_current $&source_up $&source_down" >> charge.txt
op
echo "junction $&@m.xm1.msky130_fd_pr__{device}[capbs] $&@m.xm1.msky130_fd_pr__{device}[csb] $&@m.xm1.msky130_fd_pr__{device}[capbd] $&@m.xm1.msky130_fd_pr__{device}[cdb]" >> charge.txt
.endc
.end
