* lna iip3 bench: two-tone input IP3 from a transient run, and the SFDR with the noise figure
xdut inp inn outp outn en ibias vdd 0 lna
vdd vdd 0 {vdd}
ven en 0 {vdd}
vota vdd ibias 0

* Two tones of -40 dBm each, available from the 1000 ohm differential source (a^2 / 2000 W for a
* per-side amplitude a), at 433.5 and 434.0 MHz. They and their third-order products at 433.0 and
* 434.5 MHz lie on a 500 kHz grid, so a 2 us window holds whole periods of all four. The figure
* moves with the spacing, because some bias node follows the beat (1 dB better at 1 MHz on the
* extraction at ss_hot), and the level is low because it still moves 0.8 dB from -40 to -30 dBm.
.param ptone=-40 atone={sqrt(2 * 10**(ptone / 10))} fone=433.5e6 ftwo=434.0e6
.csparam ptone={ptone}
.csparam fone={fone}
.csparam ftwo={ftwo}
vt1 sp t2 dc 0 ac 0.5 sin(0 {atone} {fone})
vt2 t2 0 dc 0 sin(0 {atone} {ftwo})
esn sn 0 sp 0 -1
rsp sp ap 500 noisy=0
rsn sn an 500 noisy=0
ccp ap inp 100p
ccn an inn 100p
clp outp 0 100f
cln outn 0 100f

.control
set width=200

* noise figure at the band centre against the 1000 ohm source at 290 K, as in the rf bench
noise v(outp, outn) vt1 lin 1 433.92e6 433.92e6 1
setplot noise1
let h2 = (onoise_spectrum / inoise_spectrum)^2 / 4
let nf_db = 10 * log10(1 + onoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 1000 * h2))
print nf_db
set nf = "$&nf_db"

* 0.5 us to settle, then the window on a 250 ps grid; KLU, which the noise run cannot use, is four
* times faster than the default solver on the extracted netlist
option klu
tran 250p 2.5u 0.5u 250p
linearize v(outp) v(outn)
let y = v(outp) - v(outn)
let t = time

* amplitudes over the window's first 8000 points; linearize gives one more, at the window's end
let points = length(y)
if points <> 8001
  echo "iip3 bench: the window holds $&points points, not 8001; no figures"
else
  let w = y[0,7999]
  let tw = t[0,7999]
  let freqs = vector(4)
  let freqs[0] = 2 * fone - ftwo
  let freqs[1] = fone
  let freqs[2] = ftwo
  let freqs[3] = 2 * ftwo - fone
  let amp = vector(4)
  let k = 0
  while k < 4
    let phase = 2 * pi * freqs[k] * tw
    let amp[k] = 2 * sqrt(mean(w * cos(phase))^2 + mean(w * sin(phase))^2)
    let k = k + 1
  end

  * each product against its neighbouring tone; the worse side is the figure
  let iip3_low_dbm = ptone + (db(amp[1]) - db(amp[0])) / 2
  let iip3_high_dbm = ptone + (db(amp[2]) - db(amp[3])) / 2
  let iip3_dbm = min(iip3_low_dbm, iip3_high_dbm)
  let sfdr_db = 2 * (iip3_dbm - (-174 + 10 * log10(200e3) + $nf)) / 3 - 10
  print iip3_low_dbm iip3_high_dbm iip3_dbm sfdr_db
end
.endc
.end
