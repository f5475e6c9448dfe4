LNA operating point after power-up, trim code 15

* supply ramp and bench current
Vdd vdd 0 pwl(0 0 50n {vdd})
Iref 0 iref dc 100u
Rref iref 0 10Meg

* code 15 from the ramping supply
Rc3 vdd code3 1k
Rc2 vdd code2 1k
Rc1 vdd code1 1k
Rc0 vdd code0 1k

* 50 ohm terminations, no RF
Rsource rfin 0 50
Rload rfout 0 50

Xlna rfin rfout iref code3 code2 code1 code0 vdd 0 lna
.include circuits/lna.spice

.control
set noaskquit
save v(xlna.out) v(xlna.xcore.x)
+ @n.xlna.xcore.xmcg.nsg13_lv_nmos[ids] @n.xlna.xcore.xma.nsg13_lv_nmos[ids]
+ @n.xlna.xcore.xmcg.nsg13_lv_nmos[vds] @n.xlna.xcore.xmcg.nsg13_lv_nmos[vdss]
+ @n.xlna.xcore.xma.nsg13_lv_nmos[vds] @n.xlna.xcore.xma.nsg13_lv_nmos[vdss]
+ @n.xlna.xcore.xmb.nsg13_lv_nmos[vds] @n.xlna.xcore.xmb.nsg13_lv_nmos[vdss]
+ @n.xlna.xcore.xmc.nsg13_lv_nmos[vds] @n.xlna.xcore.xmc.nsg13_lv_nmos[vdss]
+ @n.xlna.xfollower.xmsf.nsg13_lv_nmos[vds] @n.xlna.xfollower.xmsf.nsg13_lv_nmos[vdss]
+ @n.xlna.xfollower.xmsn.nsg13_lv_nmos[vds] @n.xlna.xfollower.xmsn.nsg13_lv_nmos[vdss]
tran 1n 2u 0 5n

* margins at the end of the run
let last = length(time) - 1
let i_cg_ma = 1000*@n.xlna.xcore.xmcg.nsg13_lv_nmos[ids][last]
let i_a_ma = 1000*@n.xlna.xcore.xma.nsg13_lv_nmos[ids][last]
let margin_cg = @n.xlna.xcore.xmcg.nsg13_lv_nmos[vds][last] - @n.xlna.xcore.xmcg.nsg13_lv_nmos[vdss][last]
let margin_a = @n.xlna.xcore.xma.nsg13_lv_nmos[vds][last] - @n.xlna.xcore.xma.nsg13_lv_nmos[vdss][last]
let margin_b = @n.xlna.xcore.xmb.nsg13_lv_nmos[vds][last] - @n.xlna.xcore.xmb.nsg13_lv_nmos[vdss][last]
let margin_c = @n.xlna.xcore.xmc.nsg13_lv_nmos[vds][last] - @n.xlna.xcore.xmc.nsg13_lv_nmos[vdss][last]
let margin_sf = @n.xlna.xfollower.xmsf.nsg13_lv_nmos[vds][last] - @n.xlna.xfollower.xmsf.nsg13_lv_nmos[vdss][last]
let margin_sn = @n.xlna.xfollower.xmsn.nsg13_lv_nmos[vds][last] - @n.xlna.xfollower.xmsn.nsg13_lv_nmos[vdss][last]
let vds_margin_min_mv = 1000*min(min(min(margin_cg, margin_a), min(margin_b, margin_c)), min(margin_sf, margin_sn))
let swing_out_mv = 1000*margin_c
let v_out = v(xlna.out)[last]
let v_x = v(xlna.xcore.x)[last]
echo "i_cg_ma = $&i_cg_ma"
echo "i_a_ma = $&i_a_ma"
echo "v_out = $&v_out"
echo "v_x = $&v_x"
let margin_cg_mv = 1000*margin_cg
echo "margin_cg_mv = $&margin_cg_mv"
let margin_a_mv = 1000*margin_a
echo "margin_a_mv = $&margin_a_mv"
let margin_b_mv = 1000*margin_b
echo "margin_b_mv = $&margin_b_mv"
let margin_c_mv = 1000*margin_c
echo "margin_c_mv = $&margin_c_mv"
let margin_sf_mv = 1000*margin_sf
echo "margin_sf_mv = $&margin_sf_mv"
let margin_sn_mv = 1000*margin_sn
echo "margin_sn_mv = $&margin_sn_mv"
echo "vds_margin_min_mv = $&vds_margin_min_mv"
echo "swing_out_mv = $&swing_out_mv"
.endc
.end
