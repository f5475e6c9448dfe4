LNA compression and intermodulation at 5 GHz in both gain modes, trim code 15

* supply and bench current
Vdd vdd 0 {vdd}
Iref 0 iref dc 100u
Rref iref 0 10Meg

* code 15
Rc3 vdd code3 1k
Rc2 vdd code2 1k
Rc1 vdd code1 1k
Rc0 vdd code0 1k

* on, gain mode from lg_on
.param lg_on = 0
Ren vdd en 1k
Vlg lg_drive 0 {lg_on*vdd}
Rlg lg_drive lg 1k

* tones of tone_dbm available each from 50 ohm, 10 MHz apart; pair = 0 leaves the first alone
.param tone_dbm = -30
.param pair = 1
.param tone_amp = {sqrt(8*50*1e-3*pwr(10, tone_dbm/10))}
Vtone1 tone1 0 sin(0 {tone_amp} 5.000e9)
Vtone2 source tone1 sin(0 {pair*tone_amp} 5.010e9)
Rsource source rfin 50
Rload rfout 0 50

* tone EMF amplitude as a node, so that the control lines read the value the sources use
Vlevel tone_level 0 {tone_amp}

Xlna rfin rfout iref code3 code2 code1 code0 en lg vdd 0 lna
.include circuits/lna.spice

.control
set noaskquit
save v(rfout) v(tone_level)

* Write one row a level: mode (0 normal, 1 low gain), tone power, then output powers in dBm.
* Two tones as in the twotone bench, from the operating point with a 100 ns beat from 40 ns.
foreach mode 0 1
  alterparam lg_on = $mode
  alterparam pair = 1
  if $mode = 0
    set levels = ( -42 -36 -30 -24 )
  else
    set levels = ( -32 -26 -20 -14 )
  end
  foreach level $levels
    alterparam tone_dbm = $level
    reset
    tran 5p 140n 40n 5p
    linearize v(rfout) v(tone_level)
    compose bins values 4.990e9 5.000e9 5.010e9 5.020e9
    let phase_time = time - time[0]
    let samples = length(phase_time) - 1
    let window = phase_time[samples]
    if abs(window - 100n) > 1p
      echo "error: DFT window is $&window s, not one 100 ns beat"
      quit 1
    end
    let wave = v(rfout)[0, samples - 1]
    let phase_time = phase_time[0, samples - 1]
    let amplitude = vector(4)
    let bin = 0
    while bin < 4
      let in_phase = mean(wave*cos(2*pi*bins[bin]*phase_time))
      let quadrature = mean(wave*sin(2*pi*bins[bin]*phase_time))
      let amplitude[bin] = 2*sqrt(in_phase^2 + quadrature^2)
      let bin = bin + 1
    end
    if vecmin(amplitude) <= 0
      echo "error: a DFT bin is empty at $level dBm"
      quit 1
    end
    let pin_dbm = 10*log10(v(tone_level)[0]^2/(8*50)/1e-3)
    let out_dbm = 10*log10(amplitude^2/(2*50)/1e-3)
    let im3_low = out_dbm[0]
    let fund_low = out_dbm[1]
    let fund_high = out_dbm[2]
    let im3_high = out_dbm[3]
    echo "$mode $&pin_dbm $&fund_low $&fund_high $&im3_low $&im3_high" >> compression_twotone.dat
    destroy all
  end
end

* One tone for the 1 dB compression point, 50 periods from 20 ns, when the gain has settled.
* The gain at the lowest level of each mode is printed as the bench's figure.
foreach mode 0 1
  alterparam lg_on = $mode
  alterparam pair = 0
  set first = 1
  if $mode = 0
    set levels = ( -28 -26 -24 -22 -20 -18 -16 -14 -12 -10 -8 )
  else
    set levels = ( -22 -20 -18 -16 -14 -12 -10 -8 -6 -4 -2 )
  end
  foreach level $levels
    alterparam tone_dbm = $level
    reset
    tran 5p 30n 20n 5p
    linearize v(rfout) v(tone_level)
    let phase_time = time - time[0]
    let samples = length(phase_time) - 1
    let window = phase_time[samples]
    if abs(window - 10n) > 1p
      echo "error: DFT window is $&window s, not 50 periods"
      quit 1
    end
    let wave = v(rfout)[0, samples - 1]
    let phase_time = phase_time[0, samples - 1]
    let in_phase = mean(wave*cos(2*pi*5e9*phase_time))
    let quadrature = mean(wave*sin(2*pi*5e9*phase_time))
    let amplitude = 2*sqrt(in_phase^2 + quadrature^2)
    if amplitude <= 0
      echo "error: no output at $level dBm"
      quit 1
    end
    let pin_dbm = 10*log10(v(tone_level)[0]^2/(8*50)/1e-3)
    let out_dbm = 10*log10(amplitude^2/(2*50)/1e-3)
    echo "$mode $&pin_dbm $&out_dbm" >> compression_single.dat
    if $first = 1
      let small_gain = out_dbm - pin_dbm
      set small_gain_db = "$&small_gain"
      set first = 0
    end
    destroy all
  end
  if $mode = 0
    echo "gain_normal_db = $small_gain_db"
  else
    echo "gain_low_gain_db = $small_gain_db"
  end
end
.endc
.end
