LNA two-tone intermodulation at 5 GHz, trim code 15

* supply and bench current
Vdd vdd 0 {vdd}
Iref 0 iref dc 100u
Rref iref 0 10Meg

* code 15
Rc3 vdd code3 1k
Rc2 vdd code2 1k
Rc1 vdd code1 1k
Rc0 vdd code0 1k

* normal mode: on, full gain
Ren vdd en 1k
Rlg lg 0 1k

* two tones of tone_dbm available each from 50 ohm, 10 MHz apart
.param tone_dbm = -30
.param tone_amp = {sqrt(8*50*1e-3*pwr(10, tone_dbm/10))}
Vtone1 tone1 0 sin(0 {tone_amp} 5.000e9)
Vtone2 source tone1 sin(0 {tone_amp} 5.010e9)
Rsource source rfin 50
Rload rfout 0 50

* tone EMF amplitude as a node, so that the control lines read the value the sources use
Vlevel tone_level 0 {tone_amp}

Xlna rfin rfout iref code3 code2 code1 code0 en lg vdd 0 lna
.include circuits/lna.spice

.control
set noaskquit
save v(rfout) v(tone_level)

* Start from the operating point with both tones on at t = 0 and open the window at 40 ns. The
* figure then lies within 0.01 dB of windows that open at 60 to 100 ns, while a window from 20 ns
* reads 0.04 dB high. Steps are held at 5 ps: against 2.5 ps the IIP3 at typ moves by 0.02 dB, and
* 6 dB less drive lowers IM3 by 18.6 dB, so IM3 lies well above the simulator's numerical floor.
tran 5p 140n 40n 5p

* DFT over one 100 ns beat, the window also into twotone_rfout.dat
* The last sample repeats the first one period later, so it is left out of the sums.
linearize v(rfout) v(tone_level)
wrdata twotone_rfout.dat v(rfout)
let phase_time = time - time[0]
let samples = length(phase_time) - 1
let window = phase_time[samples]
if abs(window - 100n) > 1p
  echo "error: DFT window is $&window s, not one 100 ns beat"
  quit 1
end
let wave = v(rfout)[0, samples - 1]
let phase_time = phase_time[0, samples - 1]
compose bins values 4.990e9 5.000e9 5.010e9 5.020e9
let amplitude = vector(4)
let bin = 0
while bin < 4
  let in_phase = mean(wave*cos(2*pi*bins[bin]*phase_time))
  let quadrature = mean(wave*sin(2*pi*bins[bin]*phase_time))
  let amplitude[bin] = 2*sqrt(in_phase^2 + quadrature^2)
  let bin = bin + 1
end
if vecmin(amplitude) <= 0
  echo "error: a DFT bin is empty, so there is no output signal"
  quit 1
end

* IIP3 from the weaker fundamental and the stronger IM3 side
let pin_dbm = 10*log10(v(tone_level)[0]^2/(8*50)/1e-3)
let out_dbm = 10*log10(amplitude^2/(2*50)/1e-3)
let im3_low_dbm = out_dbm[0]
let fund_low_dbm = out_dbm[1]
let fund_high_dbm = out_dbm[2]
let im3_high_dbm = out_dbm[3]
let fund_dbm = min(fund_low_dbm, fund_high_dbm)
let im3_dbm = max(im3_low_dbm, im3_high_dbm)
let gain_db = fund_dbm - pin_dbm
let iip3_dbm = pin_dbm + (fund_dbm - im3_dbm)/2
echo "pin_dbm = $&pin_dbm"
echo "fund_low_dbm = $&fund_low_dbm"
echo "fund_high_dbm = $&fund_high_dbm"
echo "im3_low_dbm = $&im3_low_dbm"
echo "im3_high_dbm = $&im3_high_dbm"
echo "gain_db = $&gain_db"
echo "iip3_dbm = $&iip3_dbm"
.endc
.end
