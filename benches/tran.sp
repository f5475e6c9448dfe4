LNA 5 GHz tone at -30 dBm from the operating point, trim code 15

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

* tone of tone_dbm available from 50 ohm, on at t = 0
.param tone_dbm = -30
.param tone_amp = {sqrt(8*50*1e-3*pwr(10, tone_dbm/10))}
Vsource source 0 sin(0 {tone_amp} 5e9)
Rsource source rfin 50
Rload rfout 0 50

* tone EMF amplitude as a node, so that the control lines read the value the source uses
Vlevel tone_level 0 {tone_amp}

* quadrature products for a one-bin DFT
Bcos dft_cos 0 v = v(rfout)*cos(2*pi*5e9*time)
Bsin dft_sin 0 v = v(rfout)*sin(2*pi*5e9*time)

Xlna rfin rfout iref code3 code2 code1 code0 en lg vdd 0 lna
.include circuits/lna.spice

.control
set noaskquit
save v(rfout) v(dft_cos) v(dft_sin) v(tone_level) i(Vdd)

* Start from the operating point and read 100 periods from 20 ns, when the gain has settled
* within 0.001 dB at typ
tran 10p 40n 0 10p
meas tran sum_cos integ v(dft_cos) from=20n to=40n
meas tran sum_sin integ v(dft_sin) from=20n to=40n
meas tran idd_avg avg i(Vdd) from=20n to=40n
meas tran emf_amp find v(tone_level) at=20n
let amplitude = 2*sqrt(sum_cos^2 + sum_sin^2)/20n
let gain_db = 20*log10(2*amplitude/emf_amp)
let out_mv = 1000*amplitude
let idd_ma = -1000*idd_avg
echo "gain_db = $&gain_db"
echo "out_amplitude_mv = $&out_mv"
echo "idd_ma = $&idd_ma"
.endc
.end
