* res_generic_nd: thermal noise against 4kTR, with its body junctions at zero and at 1 V reverse
* corner.spice, written beside the deck by the test, loads the models at tt.
.include corner.spice
.option num_threads=1

* each resistor from node a or b to ground through its body at 0; 1 nA reads its resistance, the
* 1 Tohm feeds are silent; b's resistor sits on 1 V, so its junctions are reversed. The noise is
* read at 1 MHz, below the pole of the resistor and its own junctions.
xra a 0 0 sky130_fd_pr__res_generic_nd w=1 l=50
xrb b c 0 sky130_fd_pr__res_generic_nd w=1 l=50
vc c 0 dc 1
ia 0 a dc 1n
ib 0 b dc 1n
vs s 0 dc 0 ac 1
rfa s a 1e12 noisy=0
rfb s b 1e12 noisy=0

.control
op
noise v(a) vs lin 1 1e6 1e6 1
noise v(b) vs lin 1 1e6 1e6 1
let r_zero = op1.v(a) / 1n
let r_reverse = (op1.v(b) - 1) / 1n
let kt4 = 4 * 1.380649e-23 * (27 + 273.15)
let ratio_zero = noise1.onoise_spectrum^2 / (kt4 * r_zero)
let ratio_reverse = noise2.onoise_spectrum^2 / (kt4 * r_reverse)
print r_zero r_reverse ratio_zero ratio_reverse
.endc
.end
