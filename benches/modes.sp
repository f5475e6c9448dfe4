LNA modes: power-down, wake-up, mode changes and low gain at trim code 15

* supply; the macro draws through its own ammeter
Vdd vdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
Vmacro vdd vdd_lna dc 0

* bench reference: a PMOS mirror from vdd, its diode fed 100 uA, 1 uA/um on its output
Vrefd vdd ref_diode_source dc 0
Vrefo vdd ref_out_source dc 0
Iref_diode ref_gate 0 dc 100u
XMref_diode ref_gate ref_gate ref_diode_source ref_diode_source sg13_lv_pmos w=100u l=1u ng=20
+ as=20.5p ad=19p ps=118.2u pd=107.6u
XMref_out iref ref_gate ref_out_source ref_out_source sg13_lv_pmos w=100u l=1u ng=20
+ as=20.5p ad=19p ps=118.2u pd=107.6u

* code 15
Rc3 vdd code3 1k
Rc2 vdd code2 1k
Rc1 vdd code1 1k
Rc0 vdd code0 1k

* mode pins, set by each run
Ven en_drive 0 dc 0 pwl(0 {vdd} 1 {vdd})
Ren en_drive en 1k
Vlg lg_drive 0 dc 0 pwl(0 0 1 0)
Rlg lg_drive lg 1k

* 50 ohm ports without noise, tone set by the wake-up run
V1 src 0 dc 0 ac 1 sin(0 0 5e9 0)
Rsource src rfin 50 noisy=0
Rload rfout 0 50 noisy=0

Xlna rfin rfout iref code3 code2 code1 code0 en lg vdd_lna 0 lna
.include circuits/lna.spice
.include circuits/lna_bias.spice
.include circuits/lna_follower.spice

.options sparse

.control
set noaskquit
let vsupply = @Vdd[dc]

* operating point of each mode, the targets of the mode changes
delete all
save v(iref) v(xlna.vcg) v(xlna.xbias.pt) v(xlna.xbias.pm) v(xlna.vcas) v(xlna.gb) v(xlna.vsn)
+ v(xlna.vbl) v(xlna.xbias.nd) v(xlna.ga) i(Vmacro) i(Vrefo) v(xlna.xbias.fin) v(xlna.xbias.fp)
+ @n.xmref_out.nsg13_lv_pmos[vds] @n.xmref_out.nsg13_lv_pmos[vdss]
alter Ven dc = $&vsupply
alter Vlg dc = 0
op
set plot_normal = $curplot

* drops of the reference feet and the bench reference's margin in normal mode
let foot_in_mv = 1000*v(xlna.xbias.fin)
let foot_p_mv = 1000*v(xlna.xbias.fp)
let v_iref_normal = v(iref)
let ref_vds = abs(@n.xmref_out.nsg13_lv_pmos[vds])
let ref_margin_mv = 1000*(ref_vds - abs(@n.xmref_out.nsg13_lv_pmos[vdss]))
echo "foot_drop_in_mv = $&foot_in_mv"
echo "foot_drop_p_mv = $&foot_p_mv"
echo "v_iref_normal_v = $&v_iref_normal"
echo "ref_margin_mv = $&ref_margin_mv"
alter Vlg dc = $&vsupply
op
set plot_low = $curplot
alter Ven dc = 0
alter Vlg dc = 0
op
set plot_down = $curplot

* power-down current from a transient that starts at the power-down operating point
delete all
save i(Vmacro) i(Vrefo) v(iref) v(xlna.xbias.nsum) v(xlna.xbias.na)
+ @n.xlna.xbias.xmfin.nsg13_lv_nmos[ids] @n.xlna.xbias.xmfp.nsg13_lv_nmos[ids]
+ @n.xlna.xbias.xmfpt.nsg13_lv_nmos[ids]
+ @n.xlna.xbias.xmfdr.nsg13_lv_nmos[ids] @n.xlna.xbias.xmfdf.nsg13_lv_nmos[ids]
+ @n.xlna.xfollower.xmsn.nsg13_lv_nmos[ids]
alter @Ven[pwl] = [ 0 0 1 0 ]
alter @Vlg[pwl] = [ 0 0 1 0 ]
tran 1n 200n 0 5n
meas tran i_macro avg i(Vmacro) from=100n to=200n
meas tran i_ref avg i(Vrefo) from=100n to=200n
meas tran v_iref find v(iref) at=200n
meas tran i_feet_in avg @n.xlna.xbias.xmfin.nsg13_lv_nmos[ids] from=100n to=200n
meas tran i_feet_p avg @n.xlna.xbias.xmfp.nsg13_lv_nmos[ids] from=100n to=200n
meas tran i_feet_pt avg @n.xlna.xbias.xmfpt.nsg13_lv_nmos[ids] from=100n to=200n
meas tran i_div_r avg @n.xlna.xbias.xmfdr.nsg13_lv_nmos[ids] from=100n to=200n
meas tran i_div_f avg @n.xlna.xbias.xmfdf.nsg13_lv_nmos[ids] from=100n to=200n
meas tran i_sink avg @n.xlna.xfollower.xmsn.nsg13_lv_nmos[ids] from=100n to=200n
meas tran v_nsum find v(xlna.xbias.nsum) at=200n
meas tran v_na find v(xlna.xbias.na) at=200n
let off_ua = 1e6*(i_macro + i_ref)
let ref_ua = 1e6*i_ref
let feet_ua = 1e6*(i_feet_in + i_feet_p + i_feet_pt)
let dividers_ua = 1e6*(i_div_r + i_div_f)
let follower_ua = 1e6*i_sink
let rest_ua = off_ua - ref_ua - feet_ua - dividers_ua - follower_ua
echo "off_current_ua = $&off_ua"
echo "v_iref_pd_v = $&v_iref"
echo "i_iref_pd_ua = $&ref_ua"
echo "off_reference_ua = $&ref_ua"
echo "off_reference_feet_ua = $&feet_ua"
echo "off_dividers_ua = $&dividers_ua"
echo "off_follower_ua = $&follower_ua"
echo "off_rest_ua = $&rest_ua"
echo "v_nsum_pd_v = $&v_nsum"
echo "v_na_pd_v = $&v_na"

* power-up into normal mode, then every mode change, each mode held for 2 us
alter @Vdd[pwl] = [ 0 0 50n $&vsupply 1 $&vsupply ]
alter @Ven[pwl] = [ 0 0 50n $&vsupply 4u $&vsupply 4.001u 0 6u 0 6.001u $&vsupply
+ 8u $&vsupply 8.001u 0 10u 0 10.001u $&vsupply 1 $&vsupply ]
alter @Vlg[pwl] = [ 0 0 2u 0 2.001u $&vsupply 6u $&vsupply 6.001u 0 10u 0 10.001u $&vsupply
+ 12u $&vsupply 12.001u 0 1 0 ]
delete all
save v(xlna.vcg) v(xlna.xbias.pt) v(xlna.xbias.pm) v(xlna.vcas) v(xlna.gb) v(xlna.vsn)
+ v(xlna.vbl) v(xlna.xbias.nd) v(xlna.ga) i(Vmacro) i(Vrefo)
tran 1n 14u 0 5n
wrdata modes_bias.dat v(xlna.vcg) v(xlna.xbias.pt) v(xlna.xbias.pm) v(xlna.vcas) v(xlna.gb)
+ v(xlna.vsn) v(xlna.vbl) v(xlna.xbias.nd) v(xlna.ga)

* settle time of every bias node at each change: the last time it lies more than 5 mV off
* the operating point of the mode it enters
set changes = ( powerup normal_to_low low_to_down down_to_normal normal_to_down down_to_low
+ low_to_normal )
set targets = ( $plot_normal $plot_low $plot_down $plot_normal $plot_down $plot_low $plot_normal )
set nodes = ( xlna.vcg xlna.xbias.pt xlna.xbias.pm xlna.vcas xlna.gb xlna.vsn xlna.vbl
+ xlna.xbias.nd xlna.ga )
set labels = ( vcg pt pm vcas nb vsn vbl nd ga )
let index = vector(length(time))
let settle_tolerance = 5m
let unsettled = 0
let powerup_worst = 0
let change = 1
while change le 7
  let segment_start = 2u*(change - 1)
  let segment_end = segment_start + 2u
  set change_name = $changes[$&change]
  set target_plot = $targets[$&change]
  let node = 1
  while node le 9
    set node_name = $nodes[$&node]
    set label = $labels[$&node]
    let wave = v($node_name)
    let target = {$target_plot}.v($node_name)
    let inside = (time ge segment_start) and (time le segment_end)
    let off = (abs(wave - target) gt settle_tolerance) and inside
    let last = vecmax(off*index)
    let settle_ns = 0
    if last gt 0
      let settle_ns = 1e9*(time[last + 1] - segment_start)
    end
    let end_off = 1000*abs(wave[vecmax(inside*index)] - target)
    if end_off gt 1000*settle_tolerance
      echo "unsettled: $label after $change_name ends $&end_off mV off its operating point"
      let unsettled = unsettled + 1
    end
    if change eq 1
      let powerup_worst = max(powerup_worst, settle_ns)
    else
      echo "settle_{$change_name}_{$label}_ns = $&settle_ns"
    end
    let node = node + 1
  end
  let change = change + 1
end
echo "powerup_ns = $&powerup_worst"
echo "unsettled_nodes = $&unsettled"

* supply power in low gain less normal, each over the last 0.5 us of its segment
meas tran i_normal avg i(Vmacro) from=1.5u to=2u
meas tran i_low avg i(Vmacro) from=3.5u to=4u
let lg_power_delta = 1000*vsupply*(i_low - i_normal)
echo "lg_power_delta_mw = $&lg_power_delta"

* low gain against normal at code 15: S-parameters from the port voltages (1 V EMF behind 50 ohm)
alter @Vdd[pwl] = [ 0 $&vsupply 1 $&vsupply ]
alter Ven dc = $&vsupply
alter Vlg dc = 0
delete all
save v(rfin) v(rfout)
ac lin 40 3.1e9 7e9
set plot_normal_ac = $curplot
let s21_normal_5g = db(2*v(rfout))[19]
if abs(frequency[19] - 5e9) gt 1
  echo "error: band sweep does not hit 5 GHz"
  quit 1
end
alter Vlg dc = $&vsupply
ac lin 40 3.1e9 7e9
set plot_low_ac = $curplot
let s21_low_5g = db(2*v(rfout))[19]
let lg_s21_step = {$plot_normal_ac}.s21_normal_5g - s21_low_5g
let lg_s11_max = vecmax(db(2*v(rfin) - 1))
let gain_low = mag(v(rfout))
echo "lg_s21_step_db = $&lg_s21_step"
echo "lg_s11_max_db = $&lg_s11_max"
echo "lg_s21_5g_db = $&s21_low_5g"

* low-gain NF referred to 290 K, from the device noise at rfout and the gain from the EMF
delete all
save all
noise v(rfout) V1 lin 40 3.1e9 7e9
setplot previous
let nf_low = 10*log10(1 + onoise_spectrum^2/({$plot_low_ac}.gain_low^2*4*1.380649e-23*290*50))
let lg_nf_max = vecmax(nf_low)
echo "lg_nf_max_db = $&lg_nf_max"

* wake-up: from the power-down operating point, en rises at 10 ns and a -30 dBm tone from 50 ohm
* starts with it; the run ends 1.1 us after en rises. Steps of at most 10 ps bound the error, so
* reltol is eased to 1e-3 for this run alone: at slow_cold it gave 538.9 ns against 539.2 ns with
* 20 ps and 1e-4, in half the time.
setplot const
let t_wake = 10n
let t_rise = t_wake + 1n
let t_stop = t_wake + 1.1u
let grid = 10p
let tone_amp = sqrt(8*50*1e-3*10^(-30/10))
alter Ven dc = 0
alter Vlg dc = 0
alter @Ven[pwl] = [ 0 0 $&t_wake 0 $&t_rise $&vsupply 1 $&vsupply ]
alter @Vlg[pwl] = [ 0 0 1 0 ]
alter @V1[sin] = [ 0 $&tone_amp 5e9 $&t_wake ]
option reltol=1e-3
delete all
save v(rfout) v(en)
tran $&grid $&t_stop 0 $&grid
let en_level = vsupply/2
meas tran en_half when v(en)=$&en_level rise=1
if en_half gt t_rise
  echo "error: en did not rise at $&t_wake s"
  quit 1
end

* envelope from a one-period sliding DFT, stamped at each window's end. The running integrals
* are taken on the simulator's own steps and only then put on the grid, because a sine
* interpolated linearly between steps of 10 ps would read up to 1.2 % low.
let cumulative_cos = integ(v(rfout)*cos(2*pi*5e9*time))
let cumulative_sin = integ(v(rfout)*sin(2*pi*5e9*time))
linearize cumulative_cos cumulative_sin
let period_points = 200p/grid
let last = length(time) - 1
let first = period_points
let window_cos = cumulative_cos[first, last] - cumulative_cos[0, last - first]
let window_sin = cumulative_sin[first, last] - cumulative_sin[0, last - first]
let envelope = 2*5e9*sqrt(window_cos^2 + window_sin^2)
let envelope_time = time[first, last]
set plot_wake = $curplot
setplot new
let envelope_time = {$plot_wake}.envelope_time
let envelope = {$plot_wake}.envelope
setscale envelope_time
wrdata modes_wake_envelope.dat envelope

* settled amplitude over the last 50 ns; the last 100 ns must stay within 0.2 dB of it
let windows = length(envelope)
let settled = mean(envelope[windows - 50n/grid, windows - 1])
let tail_high = vecmax(envelope[windows - 100n/grid, windows - 1])
let tail_low = vecmin(envelope[windows - 100n/grid, windows - 1])
let tail_spread_db = 20*log10(tail_high/tail_low)
echo "wake_tail_spread_db = $&tail_spread_db"
if (tail_high gt settled*10^(0.2/20)) or (tail_low lt settled*10^(-0.2/20))
  echo "error: the output is not flat over the last 100 ns, the wake-up time is undecided"
  quit 1
end

* last window after en rises whose amplitude lies more than 1 dB off the settled one
let window_index = vector(windows)
let after_edge = envelope_time ge t_wake
let outside = (envelope gt settled*10^(1/20)) or (envelope lt settled*10^(-1/20))
let outside_after = outside and after_edge
let last_outside = vecmax(outside_after*window_index)
let wake = 1e9*(envelope_time[last_outside + 1] - t_wake)
let settled_mv = 1000*settled
echo "wake_settled_mv = $&settled_mv"
echo "wake_ns = $&wake"
.endc
.end
