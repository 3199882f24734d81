* lna dc bench: supply current enabled and disabled, least saturation margin of the core devices
* Written by clenza netlist from design/lna/sizing.toml; do not edit.
xdut inp inn outp outn en ibias vdd 0 lna
vdd vdd 0 {vdd}
ven en 0 {vdd}
vota vdd ibias 0

* application circuit: 500 ohm sources through 100 pF, 100 fF loads
rsp ap 0 500
rsn an 0 500
ccp ap inp 100p
ccn an inn 100p
clp outp 0 100f
cln outn 0 100f

* Replicas of one instance of each core device sit at the same terminal voltages as the block's
* own, so that their vdsat can be read on the extracted netlist, whose devices are renamed.
em1pg m1pg 0 xdut.gp 0 1
em1ps m1ps 0 inp 0 1
xm1p rd1p m1pg m1ps 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1
em2pd m2pd 0 outp 0 1
em2pg m2pg 0 xdut.vcore 0 1
xm2p m2pd m2pg rd1p 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1
emtpd mtpd 0 inp 0 1
emtpg mtpg 0 xdut.ntr 0 1
emtps mtps 0 xdut.tp 0 1
xmtp mtpd mtpg mtps 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 nf=2
em1ng m1ng 0 xdut.gn 0 1
em1ns m1ns 0 inn 0 1
xm1n rd1n m1ng m1ns 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1
em2nd m2nd 0 outn 0 1
em2ng m2ng 0 xdut.vcore 0 1
xm2n m2nd m2ng rd1n 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1
emtnd mtnd 0 inn 0 1
emtng mtng 0 xdut.ntr 0 1
emtns mtns 0 xdut.tn 0 1
xmtn mtnd mtng mtns 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 nf=2

.control
set width=200
op
let idd_ua = -i(vdd) * 1e6
let iota_ua = i(vota) * 1e6
let m_m1p = v(rd1p) - v(m1ps) - @m.xm1p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m_m2p = v(m2pd) - v(rd1p) - @m.xm2p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m_mtp = v(mtpd) - v(mtps) - @m.xmtp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m_m1n = v(rd1n) - v(m1ns) - @m.xm1n.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m_m2n = v(m2nd) - v(rd1n) - @m.xm2n.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m_mtn = v(mtnd) - v(mtns) - @m.xmtn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let least = m_m1p
if m_m2p < least
  let least = m_m2p
end
if m_mtp < least
  let least = m_mtp
end
if m_m1n < least
  let least = m_m1n
end
if m_m2n < least
  let least = m_m2n
end
if m_mtn < least
  let least = m_mtn
end
let sat_margin_mv = 1000 * least
let sat_m1p_mv = 1000 * m_m1p
let sat_m2p_mv = 1000 * m_m2p
let sat_mtp_mv = 1000 * m_mtp
let sat_m1n_mv = 1000 * m_m1n
let sat_m2n_mv = 1000 * m_m2n
let sat_mtn_mv = 1000 * m_mtn
print idd_ua iota_ua sat_margin_mv
print sat_m1p_mv sat_m2p_mv sat_mtp_mv sat_m1n_mv sat_m2n_mv sat_mtn_mv
alter ven dc 0
op
let ipd_na = -i(vdd) * 1e9
print ipd_na
.endc
.end
