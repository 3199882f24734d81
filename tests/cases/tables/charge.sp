* gate charge: one terminal of the table's unit ramped by 10 mV in 1 ns, the gate current read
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
tran 5p 3n
meas tran gate_current avg i(vg) from=1.2n to=1.8n
echo "gate_current $&gate_current" >> charge.txt
op
echo "junction $&@m.xm1.msky130_fd_pr__{device}[capbs] $&@m.xm1.msky130_fd_pr__{device}[csb] $&@m.xm1.msky130_fd_pr__{device}[capbd] $&@m.xm1.msky130_fd_pr__{device}[cdb]" >> charge.txt
.endc
.end
