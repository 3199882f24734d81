* lna rf bench: S11, gain, NF and Re(Zin) over the 433 MHz band, 100 pF coupling
xdut inp inn outp outn en ibias vdd 0 lna
vdd vdd 0 {vdd}
ven en 0 {vdd}
vota vdd ibias 0

* differential 500 ohm sources, noiseless so that only the circuit's noise reaches the output
vsp sp 0 dc 0 ac 0.5
esn sn 0 sp 0 -1
rsp sp ap 500 noisy=0
rsn sn an 500 noisy=0
ccp ap inp 100p
ccn an inn 100p
clp outp 0 100f
cln outn 0 100f

.control
set width=200
op
ac lin 3 433.05e6 434.79e6

* port currents and impedances
let ip = (v(sp) - v(ap)) / 500
let in = (v(sn) - v(an)) / 500
let zd = (v(ap) - v(an)) / ((ip - in) / 2)
let zp = v(ap) / ip
let zn = v(an) / in

* reflections to 1000 ohm differential and to 500 ohm per side
let s11_db = vecmax(db((zd - 1000) / (zd + 1000)))
let s11_p_db = vecmax(db((zp - 500) / (zp + 500)))
let s11_n_db = vecmax(db((zn - 500) / (zn + 500)))
let gain_db = vecmin(db((v(outp) - v(outn)) / (v(inp) - v(inn))))
let gain_p_db = vecmin(db(v(outp) / v(inp)))
let gain_n_db = vecmin(db(v(outn) / v(inn)))

* Re(Zin): the band point farthest from the matched value
let dev_d = abs(real(zd) - 1000)
let dev_p = abs(real(zp) - 500)
let dev_n = abs(real(zn) - 500)
let rezin_ohm = real(zd[0])
let rezin_p_ohm = real(zp[0])
let rezin_n_ohm = real(zn[0])
let k = 1
while k < 3
  if dev_d[k] > abs(rezin_ohm - 1000)
    let rezin_ohm = real(zd[k])
  end
  if dev_p[k] > abs(rezin_p_ohm - 500)
    let rezin_p_ohm = real(zp[k])
  end
  if dev_n[k] > abs(rezin_n_ohm - 500)
    let rezin_n_ohm = real(zn[k])
  end
  let k = k + 1
end

print s11_db s11_p_db s11_n_db gain_db gain_p_db gain_n_db
print rezin_ohm rezin_p_ohm rezin_n_ohm

* noise factor against the 1000 ohm source at 290 K; the source voltage is twice vsp
noise v(outp, outn) vsp lin 3 433.05e6 434.79e6 1
setplot noise1
let h2 = (onoise_spectrum / inoise_spectrum)^2 / 4
let nf_db = vecmax(10 * log10(1 + onoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 1000 * h2)))

print nf_db
.endc
.end
