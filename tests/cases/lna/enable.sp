* lna enable bench: turn-on from the enable edge, gain at 433.92 MHz against the ac gain
xdut inp inn outp outn en ibias vdd 0 lna
vdd vdd 0 {vdd}
vota vdd ibias 0

* 16 points a tone period, 8 periods before the edge and a window of 1302 after it (3.0006 us);
* en is low for the transient's operating point and rises with a 10 ns edge centred at tedge, and
* its dc value holds it high for the ac run
.param ftone=433.92e6 samples=16 before=8 periods=1302 tedge={before / ftone}
.csparam ftone={ftone}
.csparam samples={samples}
.csparam before={before}
.csparam periods={periods}
.csparam vdd={vdd}
ven en 0 dc {vdd} pwl(0 0 {tedge - 5n} 0 {tedge + 5n} {vdd})

* 1 mV a side (-63 dBm available from the 1000 ohm source), 46 dB below the iip3 bench's IIP3
vsp sp 0 dc 0 ac 0.5 sin(0 1m {ftone})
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

* final gain: small signal at the tone from the input pins to the output pins, en high
op
ac lin 1 $&ftone $&ftone
let gain_final_db = db(mag((v(outp) - v(outn)) / (v(inp) - v(inn))))
print gain_final_db
set gain_final = "$&gain_final_db"

* Trapezoidal steps of 1 / samples of a period answer a tone as the circuit does at tan(a) / a
* times its frequency, a = pi / samples (1.3 % higher at 16 points), so the periods are held to
* the ac gain there, which lies about 0.1 dB below the final gain; a coarser step is refused.
let fgrid = ftone * tan(pi / samples) / (pi / samples)
ac lin 1 $&fgrid $&fgrid
let gain_grid_db = db(mag((v(outp) - v(outn)) / (v(inp) - v(inn))))
print gain_grid_db
set gain_grid = "$&gain_grid_db"
let grid_db = gain_grid_db - $gain_final
set grid_shift = "$&grid_db"

let step = 1 / ftone / samples
let stop = (before + periods) / ftone
tran $&step $&stop 0 $&step
linearize v(outp) v(outn) v(inp) v(inn) v(sp) v(sn) v(en)
let y = v(outp) - v(outn)
let z = v(inp) - v(inn)
let x = v(sp) - v(sn)
let points = length(y)
let needed = (before + periods) * samples + 1
let phase = 2 * pi * ftone * time[0, samples - 1]
let c = cos(phase)
let s = sin(phase)

* what the window needs: three times the 1 us limit, a fine enough step, its whole length, the
* enable edge and the tone
let ok = 1
if abs($grid_shift) > 0.2
  echo "enable bench: the time step moves the gain by more than 0.2 dB; no ton"
  let ok = 0
end
if ok & (periods < 3u * ftone)
  echo "enable bench: the window holds $&periods periods, fewer than the 3 us after the edge need; no ton"
  let ok = 0
end
if ok & (points < needed)
  echo "enable bench: the transient holds $&points points, not $&needed; it stops before the window ends; no ton"
  let ok = 0
end
if ok
  * values that fail the check stand until en is read, so a deck without en fails it
  let en_low = vdd
  let en_half = 0
  let en_high = 0
  let en_low = v(en)[0]
  let en_half = v(en)[before * samples]
  let en_high = v(en)[needed - 1]
  if (abs(en_low) > 0.01 * vdd) | (abs(en_half - vdd / 2) > 0.01 * vdd) | (abs(en_high - vdd) > 0.01 * vdd)
    echo "enable bench: en does not rise from 0 to vdd at the edge; no enable source; no ton"
    let ok = 0
  end
end
if ok
  let first = before * samples
  let w = x[first, first + samples - 1]
  let drive = 2 * sqrt(mean(w * c)^2 + mean(w * s)^2)
  if abs(drive - 2m) > 0.1 * 2m
    echo "enable bench: the source carries no 1 mV tone a side at 433.92 MHz; no ton"
    let ok = 0
  end
end

* gain of each period from the edge against the final gain; the input's amplitude, read on the
* same grid, also takes out the loss of linear interpolation between the simulator's steps
if ok
  let error_db = vector(periods)
  let k = 0
  while k < periods
    let first = (before + k) * samples
    let w = y[first, first + samples - 1]
    let u = z[first, first + samples - 1]
    let ratio = sqrt((mean(w * c)^2 + mean(w * s)^2) / (mean(u * c)^2 + mean(u * s)^2))
    let error_db[k] = db(ratio) - $gain_grid
    let k = k + 1
  end

  * the window's last 128 periods in one bin, narrow enough to refuse a tone beside 433.92 MHz
  let first = (before + periods - 128) * samples
  let w = y[first, needed - 2]
  let u = z[first, needed - 2]
  let phase = 2 * pi * ftone * time[first, needed - 2]
  let ratio = sqrt((mean(w * cos(phase))^2 + mean(w * sin(phase))^2) / (mean(u * cos(phase))^2 + mean(u * sin(phase))^2))
  let end_db = db(ratio) - $gain_grid
  print end_db
  if abs(end_db) > 0.2
    echo "enable bench: the envelope at the window's end lies $&end_db dB from the ac gain; no ton"
  else
    let last = -1
    let k = 0
    while k < periods
      if abs(error_db[k]) > 1
        let last = k
      end
      let k = k + 1
    end
    let ton_us = (last + 1) / ftone * 1e6
    print ton_us
  end
end
.endc
.end
