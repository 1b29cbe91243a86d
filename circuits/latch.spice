.subckt latch CK DP DN Q V VDDA VSSA

* integration node precharge
XPDP1 DP CK VDDA VDDA sg13_lv_pmos w=0.35u l=0.7u as=0.119p ad=0.119p ps=1.38u pd=1.38u $ one of two fingers interleaved with XPDN, 0.49 um2 in all, 25 times the pair
XPDP2 DP CK VDDA VDDA sg13_lv_pmos w=0.35u l=0.7u as=0.119p ad=0.119p ps=1.38u pd=1.38u $ second finger of XPDP
XPDN1 DN CK VDDA VDDA sg13_lv_pmos w=0.35u l=0.7u as=0.119p ad=0.119p ps=1.38u pd=1.38u $ equal to XPDP1
XPDN2 DN CK VDDA VDDA sg13_lv_pmos w=0.35u l=0.7u as=0.119p ad=0.119p ps=1.38u pd=1.38u $ equal to XPDP2

* second stage
* The tail opens in two steps. XPEA or XPEB conducts once DP or DN has fallen a PMOS threshold below VDDA, and
* their length keeps the current that the input devices sink before the decision small. XPT joins once the flag
* net VB falls, so a decision takes little energy from the tail however slowly the pair discharges DP and DN.
XPEA T DP VDDA VDDA sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long, about 0.5 uA with DP at half the supply, while OA and OB are still held low
XPEB T DN VDDA VDDA sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ equal to XPEA, so DP and DN carry equal loads
XPT T VB VDDA VDDA sg13_lv_pmos w=0.3u l=3.2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ full tail after the decision, near 3.2 uA by its length
XNIA1 OA DP VSSA VSSA sg13_lv_nmos w=0.35u l=0.7u as=0.119p ad=0.119p ps=1.38u pd=1.38u $ one of two fingers interleaved with XNIB, 0.49 um2 input, offset near 1 % of I_C
XNIA2 OA DP VSSA VSSA sg13_lv_nmos w=0.35u l=0.7u as=0.119p ad=0.119p ps=1.38u pd=1.38u $ second finger of XNIA
XNIB1 OB DN VSSA VSSA sg13_lv_nmos w=0.35u l=0.7u as=0.119p ad=0.119p ps=1.38u pd=1.38u $ equal to XNIA1
XNIB2 OB DN VSSA VSSA sg13_lv_nmos w=0.35u l=0.7u as=0.119p ad=0.119p ps=1.38u pd=1.38u $ equal to XNIA2
XPXA1 OA OB T VDDA sg13_lv_pmos w=0.35u l=0.7u as=0.119p ad=0.119p ps=1.38u pd=1.38u $ one of two fingers interleaved with XPXB, 0.49 um2 cross-coupled pair
XPXA2 OA OB T VDDA sg13_lv_pmos w=0.35u l=0.7u as=0.119p ad=0.119p ps=1.38u pd=1.38u $ second finger of XPXA
XPXB1 OB OA T VDDA sg13_lv_pmos w=0.35u l=0.7u as=0.119p ad=0.119p ps=1.38u pd=1.38u $ equal to XPXA1
XPXB2 OB OA T VDDA sg13_lv_pmos w=0.35u l=0.7u as=0.119p ad=0.119p ps=1.38u pd=1.38u $ equal to XPXA2
XNXA1 OA OB VSSA VSSA sg13_lv_nmos w=0.35u l=0.7u as=0.119p ad=0.119p ps=1.38u pd=1.38u $ one of two fingers interleaved with XNXB, 0.49 um2 cross-coupled pair
XNXA2 OA OB VSSA VSSA sg13_lv_nmos w=0.35u l=0.7u as=0.119p ad=0.119p ps=1.38u pd=1.38u $ second finger of XNXA
XNXB1 OB OA VSSA VSSA sg13_lv_nmos w=0.35u l=0.7u as=0.119p ad=0.119p ps=1.38u pd=1.38u $ equal to XNXA1
XNXB2 OB OA VSSA VSSA sg13_lv_nmos w=0.35u l=0.7u as=0.119p ad=0.119p ps=1.38u pd=1.38u $ equal to XNXA2

* set-reset latch, OA sets Q
XPQ1 QX OB VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ logic, minimum length
XPQ2 Q QB QX VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ logic
XNQ1 Q OB VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ logic
XNQ2 Q QB VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ logic
XPB1 BX OA VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ logic
XPB2 QB Q BX VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ logic
XNB1 QB OA VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ logic
XNB2 QB Q VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ logic

* resolved flag
XPV1 VX OA VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ logic
XPV2 VB OB VX VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ logic
XNV1 VB OA VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ logic
XNV2 VB OB VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ logic
XPV V VB VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives the controller input buffer
XNV V VB VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ drives the controller input buffer

.ends latch
