* lna start-up phases: loop current, tail reference, gate bias and input nodes after the enable edge
xdut inp inn outp outn en ibias vdd 0 lna
vdd vdd 0 {vdd}
vota vdd ibias 0

* the enable bench's source network without its tone; en is low for the transient's operating point
* and rises with a 10 ns edge centred at tedge, and its dc value holds it high for the final values
.param tedge=20n window=3u step=0.2n band=0.02
.csparam tedge={tedge}
.csparam window={window}
.csparam step={step}
.csparam band={band}
.csparam vdd={vdd}
ven en 0 dc {vdd} pwl(0 0 {tedge - 5n} 0 {tedge + 5n} {vdd})
vsp sp 0 0
esn sn 0 sp 0 -1
rsp sp ap 500 noisy=0
rsn sn an 500 noisy=0
ccp ap inp 100p
ccn an inn 100p
clp outp 0 100f
cln outn 0 100f

.control
set width=200
option klu

* final values with en high
op
let rs_final = v(xdut.rs)
let ntr_final = v(xdut.ntr)
let vb_final = v(xdut.vb)
let gp_final = v(xdut.gp)
let inp_final = v(inp)
print rs_final ntr_final vb_final gp_final inp_final

* the final values go to the transient's plot as strings
set rs_f = "$&rs_final"
set ntr_f = "$&ntr_final"
set vb_f = "$&vb_final"
set gp_f = "$&gp_final"
set inp_f = "$&inp_final"

let stop = tedge + window
tran $&step $&stop 0 $&step
linearize v(xdut.rs) v(xdut.ntr) v(xdut.vb) v(xdut.gp) v(inp) v(en)

* en must rise at the edge, or no phase is printed
let en_low = v(en)[0]
let en_end = v(en)[length(time) - 1]
if (abs(en_low) > 0.01 * vdd) | (abs(en_end - vdd) > 0.01 * vdd)
  echo "startup: en does not rise from 0 to vdd; no phases"
  quit 1
end

* each phase ends at the last time its node lies more than band of its final value away, and a
* node still outside the band at the window's end prints no figure; the loop and the tail
* reference also print when they first enter the band, because the supply's dip while the input
* nodes charge moves the loop current by about 2 % later
let rs_out = abs(v(xdut.rs) - $rs_f) gt band * abs($rs_f)
let ntr_out = abs(v(xdut.ntr) - $ntr_f) gt band * abs($ntr_f)
let vb_out = abs(v(xdut.vb) - $vb_f) gt band * abs($vb_f)
let gp_out = abs(v(xdut.gp) - $gp_f) gt band * abs($gp_f)
let inp_out = abs(v(inp) - $inp_f) gt band * abs($inp_f)
let last = length(time) - 1
if rs_out[last] | ntr_out[last] | vb_out[last] | gp_out[last] | inp_out[last]
  echo "startup: a node is still outside its band at the window's end; no phases"
  quit 1
end
let loop_start_us = (vecmin(time + rs_out * (tedge + window)) - tedge) * 1e6
let tail_start_us = (vecmin(time + ntr_out * (tedge + window)) - tedge) * 1e6
let loop_us = (vecmax(rs_out * time) - tedge) * 1e6
let tail_us = (vecmax(ntr_out * time) - tedge) * 1e6
let vb_us = (vecmax(vb_out * time) - tedge) * 1e6
let gate_us = (vecmax(gp_out * time) - tedge) * 1e6
let input_us = (vecmax(inp_out * time) - tedge) * 1e6
print loop_start_us tail_start_us loop_us tail_us vb_us gate_us input_us
.endc
.end
