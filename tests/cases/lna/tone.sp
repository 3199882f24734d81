* lna one-tone compression: the IIP3 of a cubic fitted to the gain at -60 and -30 dBm
xdut inp inn outp outn en ibias vdd 0 lna
vdd vdd 0 {vdd}
ven en 0 {vdd}
vota vdd ibias 0

* one tone at 434 MHz, power available from the 1000 ohm differential source as in the iip3 bench
.param ptone=-60 atone={sqrt(2 * 10**(ptone / 10))}
vt1 sp 0 dc 0 sin(0 {atone} 434e6)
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

* gain over a 1 us window (434 periods) after 1 us, at the small level and then at -30 dBm
let gains = vector(2)
let levels = vector(2)
let levels[0] = -60
let levels[1] = -30
let k = 0
while k < 2
  if k > 0
    alterparam ptone = -30
    reset
  end
  tran 100p 2u 1u 100p
  linearize v(outp) v(outn)
  let w = v(outp)[0,9999] - v(outn)[0,9999]
  let phase = 2 * pi * 434e6 * time[0,9999]
  let gains[k] = 2 * sqrt(mean(w * cos(phase))^2 + mean(w * sin(phase))^2) / sqrt(2 * 10^(levels[k] / 10))
  let k = k + 1
end

* y = a1 x + a3 x^3 gives a gain a1 (1 + 3 a3 A^2 / (4 a1)) and an IIP3 amplitude^2 of 4 |a1 / a3| / 3
let compression = gains[1] / gains[0] - 1
let iip3_fit_dbm = levels[1] - 10 * log10(abs(compression))
print compression iip3_fit_dbm
.endc
.end
