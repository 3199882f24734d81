* {count} nfet_01v8_lvt of one size at one bias, each with its own draw of the kit's mismatch
{header}
.option seed=1

* gate and drain of every device on its own source at the bias, so it sits in saturation
{devices}

.control
set num_threads=1
op
{currents}
let gm = @m.xm0.msky130_fd_pr__nfet_01v8_lvt[gm]
print {names} gm
.endc
.end
