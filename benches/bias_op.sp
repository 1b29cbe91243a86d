bias block operating point, settling and supply current
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../circuits/bias.spice
.include ../circuits/cgu.spice

* supplies
* Every load has its own supply, so VDDA carries the bias block alone.
VDDA vdda 0 {vdd}
VSSA vssa 0 0
VLOAD vload 0 {vdd}

* soc reference, 2 uA with 10 Mohm output resistance
VREFSUPPLY vref 0 {vdd}
IREFSOURCE vref iref_out 2u
RREFOUT vref iref_out 10meg
VIREF iref_out vbc 0

* level-shifted controls, 1 kohm and 5 ns edges
* BIAS_EN rises at 20 us with code 3, code 0 follows at 40 us and code 7 at 60 us.
* BIAS_EN is low from 80 us to 100 us and rises again with code 0.
VENABLE enable_drive 0 pwl(0 0 20u 0 20.005u {vdd} 80u {vdd} 80.005u 0 100u 0 100.005u {vdd})
VTRIM0 trim0_drive 0 pwl(0 {vdd} 40u {vdd} 40.005u 0 60u 0 60.005u {vdd} 90u {vdd} 90.005u 0)
VTRIM1 trim1_drive 0 pwl(0 {vdd} 40u {vdd} 40.005u 0 60u 0 60.005u {vdd} 90u {vdd} 90.005u 0)
VTRIM2 trim2_drive 0 pwl(0 0 60u 0 60.005u {vdd} 90u {vdd} 90.005u 0)
RENABLE enable_drive bias_en 1k
RTRIM0 trim0_drive trimq0 1k
RTRIM1 trim1_drive trimq1 1k
RTRIM2 trim2_drive trimq2 1k

XDUT vbc bias_en vssa trimq0 trimq1 trimq2 decide_gated vbm vbn vbp vdda vssa bias

* 16 cgu pairs with their ground switches closed
VCGUMID cgu_mid 0 {vdd-0.375}
VCGUTOP cgu_top 0 {vdd}
VCGUBOTTOM cgu_bottom 0 {vdd-0.75}
VCGUREST cgu_rest 0 {vdd-0.375}
XCGU1 vload vbc cgu_mid cgu_top cgu_source1 vssa cgu
XCGU2 vload vbc cgu_bottom cgu_rest cgu_source2 vssa cgu
XCGU3 vload vbc cgu_rest cgu_rest cgu_source3 vssa cgu
XCGU4 vload vbc cgu_rest cgu_rest cgu_source4 vssa cgu
XCGU5 vload vbc cgu_rest cgu_rest cgu_source5 vssa cgu
XCGU6 vload vbc cgu_rest cgu_rest cgu_source6 vssa cgu
XCGU7 vload vbc cgu_rest cgu_rest cgu_source7 vssa cgu
XCGU8 vload vbc cgu_rest cgu_rest cgu_source8 vssa cgu
XCGU9 vload vbc cgu_rest cgu_rest cgu_source9 vssa cgu
XCGU10 vload vbc cgu_rest cgu_rest cgu_source10 vssa cgu
XCGU11 vload vbc cgu_rest cgu_rest cgu_source11 vssa cgu
XCGU12 vload vbc cgu_rest cgu_rest cgu_source12 vssa cgu
XCGU13 vload vbc cgu_rest cgu_rest cgu_source13 vssa cgu
XCGU14 vload vbc cgu_rest cgu_rest cgu_source14 vssa cgu
XCGU15 vload vbc cgu_rest cgu_rest cgu_source15 vssa cgu
XCGU16 vload vbc cgu_rest cgu_rest cgu_source16 vssa cgu

* 32 margin devices, drains at 0.9 V and one at mid-decision
VMARGINDRAIN margin_drain 0 0.9
VMARGINMID margin_mid 0 {vdd-0.375}
VMARGINREST margin_rest 0 0.9
XMARGIN1 margin_drain vbm vssa vssa sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMARGIN2 margin_mid vbm vssa vssa sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMARGIN3 margin_rest vbm vssa vssa sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMARGIN4 margin_rest vbm vssa vssa sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMARGIN5 margin_rest vbm vssa vssa sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMARGIN6 margin_rest vbm vssa vssa sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMARGIN7 margin_rest vbm vssa vssa sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMARGIN8 margin_rest vbm vssa vssa sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMARGIN9 margin_rest vbm vssa vssa sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMARGIN10 margin_rest vbm vssa vssa sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMARGIN11 margin_rest vbm vssa vssa sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMARGIN12 margin_rest vbm vssa vssa sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMARGIN13 margin_rest vbm vssa vssa sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMARGIN14 margin_rest vbm vssa vssa sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMARGIN15 margin_rest vbm vssa vssa sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMARGIN16 margin_rest vbm vssa vssa sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMARGIN17 margin_rest vbm vssa vssa sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMARGIN18 margin_rest vbm vssa vssa sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMARGIN19 margin_rest vbm vssa vssa sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMARGIN20 margin_rest vbm vssa vssa sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMARGIN21 margin_rest vbm vssa vssa sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMARGIN22 margin_rest vbm vssa vssa sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMARGIN23 margin_rest vbm vssa vssa sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMARGIN24 margin_rest vbm vssa vssa sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMARGIN25 margin_rest vbm vssa vssa sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMARGIN26 margin_rest vbm vssa vssa sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMARGIN27 margin_rest vbm vssa vssa sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMARGIN28 margin_rest vbm vssa vssa sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMARGIN29 margin_rest vbm vssa vssa sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMARGIN30 margin_rest vbm vssa vssa sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMARGIN31 margin_rest vbm vssa vssa sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMARGIN32 margin_rest vbm vssa vssa sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* 16 starve devices on each bias, drains at mid-supply
VSTARVEN starve_n_drain 0 {vdd/2}
VSTARVEP starve_p_drain 0 {vdd/2}
VSTARVEREST starve_rest 0 {vdd/2}
XSTARVEN1 starve_n_drain vbn vssa vssa sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTARVEN2 starve_rest vbn vssa vssa sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTARVEN3 starve_rest vbn vssa vssa sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTARVEN4 starve_rest vbn vssa vssa sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTARVEN5 starve_rest vbn vssa vssa sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTARVEN6 starve_rest vbn vssa vssa sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTARVEN7 starve_rest vbn vssa vssa sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTARVEN8 starve_rest vbn vssa vssa sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTARVEN9 starve_rest vbn vssa vssa sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTARVEN10 starve_rest vbn vssa vssa sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTARVEN11 starve_rest vbn vssa vssa sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTARVEN12 starve_rest vbn vssa vssa sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTARVEN13 starve_rest vbn vssa vssa sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTARVEN14 starve_rest vbn vssa vssa sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTARVEN15 starve_rest vbn vssa vssa sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTARVEN16 starve_rest vbn vssa vssa sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTARVEP1 starve_p_drain vbp vload vload sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTARVEP2 starve_rest vbp vload vload sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTARVEP3 starve_rest vbp vload vload sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTARVEP4 starve_rest vbp vload vload sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTARVEP5 starve_rest vbp vload vload sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTARVEP6 starve_rest vbp vload vload sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTARVEP7 starve_rest vbp vload vload sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTARVEP8 starve_rest vbp vload vload sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTARVEP9 starve_rest vbp vload vload sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTARVEP10 starve_rest vbp vload vload sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTARVEP11 starve_rest vbp vload vload sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTARVEP12 starve_rest vbp vload vload sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTARVEP13 starve_rest vbp vload vload sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTARVEP14 starve_rest vbp vload vload sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTARVEP15 starve_rest vbp vload vload sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTARVEP16 starve_rest vbp vload vload sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.options reltol=1e-4 method=gear
.tran 5n 120u

.control
set num_threads=1
save v(vbc) v(vbm) v(vbn) v(vbp) i(VDDA) i(VIREF) i(VCGUMID) i(VCGUTOP) i(VCGUBOTTOM) i(VMARGINDRAIN) i(VMARGINMID) i(VSTARVEN) i(VSTARVEP)
run

let i_c = -i(VCGUMID)
let i_c_top = -i(VCGUTOP)
let i_c_bottom = -i(VCGUBOTTOM)
let i_m = -i(VMARGINDRAIN)
let i_m_mid = -i(VMARGINMID)
let i_n = -i(VSTARVEN)
let i_p = i(VSTARVEP)
let i_vdda = -i(VDDA)
let i_iref = i(VIREF)

* disabled
meas tran off_vdda avg i_vdda from=15u to=20u
meas tran off_vbn avg v(vbn) from=15u to=20u
meas tran off_vbp avg v(vbp) from=15u to=20u

* code 3
meas tran c3_vbc avg v(vbc) from=35u to=40u
meas tran c3_vbm avg v(vbm) from=35u to=40u
meas tran c3_vbn avg v(vbn) from=35u to=40u
meas tran c3_vbp avg v(vbp) from=35u to=40u
meas tran c3_ic avg i_c from=35u to=40u
meas tran c3_ictop avg i_c_top from=35u to=40u
meas tran c3_icbottom avg i_c_bottom from=35u to=40u
meas tran c3_im avg i_m from=35u to=40u
meas tran c3_immid avg i_m_mid from=35u to=40u
meas tran c3_in avg i_n from=35u to=40u
meas tran c3_ip avg i_p from=35u to=40u
meas tran c3_vdda avg i_vdda from=35u to=40u
meas tran c3_iref avg i_iref from=35u to=40u

* code 0 and code 7
meas tran c0_vbm avg v(vbm) from=55u to=60u
meas tran c0_im avg i_m from=55u to=60u
meas tran c7_vbm avg v(vbm) from=75u to=80u
meas tran c7_im avg i_m from=75u to=80u
meas tran c0_im_restart avg i_m from=115u to=120u

* settling to 1 % of the final current
let first = (time gt 20u) * (time lt 40u)
let second = (time gt 100u) * (time lt 120u)
let last_c = vecmax(first * (abs(i_c - c3_ic) gt 0.01 * c3_ic) * time)
let last_m = vecmax(first * (abs(i_m - c3_im) gt 0.01 * c3_im) * time)
let last_n = vecmax(first * (abs(i_n - c3_in) gt 0.01 * c3_in) * time)
let last_p = vecmax(first * (abs(i_p - c3_ip) gt 0.01 * c3_ip) * time)
let last_m0 = vecmax(second * (abs(i_m - c0_im_restart) gt 0.01 * c0_im_restart) * time)
let settle_c = (last_c - 20u) * (last_c gt 20u)
let settle_m = (last_m - 20u) * (last_m gt 20u)
let settle_n = (last_n - 20u) * (last_n gt 20u)
let settle_p = (last_p - 20u) * (last_p gt 20u)
let settle_m0 = (last_m0 - 100u) * (last_m0 gt 100u)

* report
let vbc_mv = c3_vbc * 1e3
let vbm_code0_mv = c0_vbm * 1e3
let vbm_code3_mv = c3_vbm * 1e3
let vbm_code7_mv = c7_vbm * 1e3
let vbn_mv = c3_vbn * 1e3
let vbp_mv = c3_vbp * 1e3
let vbn_disabled_mv = off_vbn * 1e3
let vbp_disabled_mv = off_vbp * 1e3
let i_c_na = c3_ic * 1e9
let i_c_top_na = c3_ictop * 1e9
let i_c_bottom_na = c3_icbottom * 1e9
let i_m_code0_na = c0_im * 1e9
let i_m_code3_na = c3_im * 1e9
let i_m_code7_na = c7_im * 1e9
let margin_ratio_code3 = c3_immid / c3_ic
let i_starve_n_na = c3_in * 1e9
let i_starve_p_na = c3_ip * 1e9
let i_vdda_ua = c3_vdda * 1e6
let i_vdda_off_na = off_vdda * 1e9
let i_iref_ua = c3_iref * 1e6
let i_total_ua = (c3_vdda + c3_iref) * 1e6
let settle_vbc_ns = settle_c * 1e9
let settle_vbm_us = settle_m * 1e6
let settle_vbm_code0_us = settle_m0 * 1e6
let settle_vbn_us = settle_n * 1e6
let settle_vbp_us = settle_p * 1e6
print vbc_mv vbm_code0_mv vbm_code3_mv vbm_code7_mv vbn_mv vbp_mv vbn_disabled_mv vbp_disabled_mv
print i_c_na i_c_top_na i_c_bottom_na i_m_code0_na i_m_code3_na i_m_code7_na margin_ratio_code3
print i_starve_n_na i_starve_p_na i_vdda_ua i_vdda_off_na i_iref_ua i_total_ua
print settle_vbc_ns settle_vbm_us settle_vbm_code0_us settle_vbn_us settle_vbp_us
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
