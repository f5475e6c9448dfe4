LNA power-up and 5 GHz tone at -30 dBm, trim code 15

* supply ramp and bench current
Vdd vdd 0 pwl(0 0 50n {vdd})
Iref 0 iref dc 100u
Rref iref 0 10Meg

* code 15 from the ramping supply
Rc3 vdd code3 1k
Rc2 vdd code2 1k
Rc1 vdd code1 1k
Rc0 vdd code0 1k

* normal mode: on, full gain
Ren vdd en 1k
Rlg lg 0 1k

* tone of tone_dbm available from 50 ohm, switched on once the bias is up
.param tone_dbm = -30
.param tone_amp = {sqrt(8*50*1e-3*pwr(10, tone_dbm/10))}
.param tone_on = 0.5u
Vsource source 0 sin(0 {tone_amp} 5e9 {tone_on})
Rsource source rfin 50
Rload rfout 0 50

* tone EMF amplitude as a node, so that the control lines read the value the source uses
Vlevel tone_level 0 {tone_amp}

* quadrature products for a one-bin DFT
Bcos dft_cos 0 v = v(rfout)*cos(2*pi*5e9*(time - tone_on))
Bsin dft_sin 0 v = v(rfout)*sin(2*pi*5e9*(time - tone_on))

Xlna rfin rfout iref code3 code2 code1 code0 en lg vdd 0 lna
.include circuits/lna.spice

.control
set noaskquit
save v(rfout) v(dft_cos) v(dft_sin) v(tone_level) i(Vdd)

* Open the window at 0.7 us, when C_A's gate feed (about 50 ns) and out have settled at
* slow_cold and the tone has been on for four of the feed's time constants
tran 10p 0.72u 0 10p
meas tran sum_cos integ v(dft_cos) from=0.7u to=0.72u
meas tran sum_sin integ v(dft_sin) from=0.7u to=0.72u
meas tran idd_avg avg i(Vdd) from=0.7u to=0.72u
meas tran emf_amp find v(tone_level) at=0.7u
let amplitude = 2*sqrt(sum_cos^2 + sum_sin^2)/20n
let gain_db = 20*log10(2*amplitude/emf_amp)
let out_mv = 1000*amplitude
let idd_ma = -1000*idd_avg
echo "gain_db = $&gain_db"
echo "out_amplitude_mv = $&out_mv"
echo "idd_ma = $&idd_ma"
.endc
.end
