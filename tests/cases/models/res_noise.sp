* res_xhigh_po against res_high_po: thermal noise against 4kTR, and the current at 30 V
* corner.spice, written beside the deck by the test, loads the models at tt.
.include corner.spice
.option num_threads=1

* each resistor from node a or b to ground; 1 nA reads its resistance, the 1 Tohm feeds are silent
xrx a 0 0 sky130_fd_pr__res_xhigh_po_0p69 l=2.3
xrh b 0 0 sky130_fd_pr__res_high_po_0p69 l=14.26
ia 0 a dc 1n
ib 0 b dc 1n
vs s 0 dc 0 ac 1
rfa s a 1e12 noisy=0
rfb s b 1e12 noisy=0

* 30 V across a res_xhigh_po, beyond the point where its voltage factor turns negative
xrv c 0 0 sky130_fd_pr__res_xhigh_po_0p69 l=2.7
vc c 0 dc 30

.control
op
noise v(a) vs lin 1 433.92e6 433.92e6 1
noise v(b) vs lin 1 433.92e6 433.92e6 1
let r_xhigh = op1.v(a) / 1n
let r_high = op1.v(b) / 1n
let kt4 = 4 * 1.380649e-23 * (27 + 273.15)
let ratio_xhigh = noise1.onoise_spectrum^2 / (kt4 * r_xhigh)
let ratio_high = noise2.onoise_spectrum^2 / (kt4 * r_high)
let i30_xhigh_ua = -op1.i(vc) * 1e6
print r_xhigh r_high ratio_xhigh ratio_high i30_xhigh_ua
.endc
.end
