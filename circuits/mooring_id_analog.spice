.include core4.spice
.include delay_line.spice
.include bias.spice
.include level_shifter.spice

.subckt mooring_id_analog IREF DECIDE BIAS_EN MP MN TRIMQ0 TRIMQ1 TRIMQ2
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ V0 V1 V2 V3 V4 V5 V6 V7 V8 V9 V10 V11 V12 V13 V14 V15
+ VDDA VSSA VDDD VSSD

* controls into the analog supply
XLDECIDE DECIDE DECIDE_A VDDD VSSD VDDA VSSA level_shifter
XLBIAS BIAS_EN BIAS_EN_A VDDD VSSD VDDA VSSA level_shifter
XLMP MP MP_A VDDD VSSD VDDA VSSA level_shifter
XLMN MN MN_A VDDD VSSD VDDA VSSA level_shifter
XLTRIM0 TRIMQ0 TRIMQ0_A VDDD VSSD VDDA VSSA level_shifter
XLTRIM1 TRIMQ1 TRIMQ1_A VDDD VSSD VDDA VSSA level_shifter
XLTRIM2 TRIMQ2 TRIMQ2_A VDDD VSSD VDDA VSSA level_shifter

* DECIDE reaches the delay line through the bias block, which holds it low without a reference.
XBIAS IREF BIAS_EN_A DECIDE_A TRIMQ0_A TRIMQ1_A TRIMQ2_A DECIDE_GATED VBM VBN VBP VDDA VSSA bias
XDELAY DECIDE_GATED VBN VBP CK0 CK1 CK2 CK3 CK4 CK5 CK6 CK7 CK8 CK9 CK10 CK11 CK12 CK13 CK14 CK15 VDDA VSSA delay_line

XCORE0 CK0 CK1 CK2 CK3 MP_A MN_A IREF VBM Q0 Q1 Q2 Q3 V0 V1 V2 V3 VDDA VSSA core4
XCORE1 CK4 CK5 CK6 CK7 MP_A MN_A IREF VBM Q4 Q5 Q6 Q7 V4 V5 V6 V7 VDDA VSSA core4
XCORE2 CK8 CK9 CK10 CK11 MP_A MN_A IREF VBM Q8 Q9 Q10 Q11 V8 V9 V10 V11 VDDA VSSA core4
XCORE3 CK12 CK13 CK14 CK15 MP_A MN_A IREF VBM Q12 Q13 Q14 Q15 V12 V13 V14 V15 VDDA VSSA core4

* wiring between the bias, the line and the four cores
XWMP MP_A VSSA cparasitic c=10f
XWMN MN_A VSSA cparasitic c=10f
XWVBC IREF VSSA cparasitic c=10f
XWVBM VBM VSSA cparasitic c=10f
XWCK0 CK0 VSSA cparasitic c=3f
XWCK1 CK1 VSSA cparasitic c=3f
XWCK2 CK2 VSSA cparasitic c=3f
XWCK3 CK3 VSSA cparasitic c=3f
XWCK4 CK4 VSSA cparasitic c=3f
XWCK5 CK5 VSSA cparasitic c=3f
XWCK6 CK6 VSSA cparasitic c=3f
XWCK7 CK7 VSSA cparasitic c=3f
XWCK8 CK8 VSSA cparasitic c=3f
XWCK9 CK9 VSSA cparasitic c=3f
XWCK10 CK10 VSSA cparasitic c=3f
XWCK11 CK11 VSSA cparasitic c=3f
XWCK12 CK12 VSSA cparasitic c=3f
XWCK13 CK13 VSSA cparasitic c=3f
XWCK14 CK14 VSSA cparasitic c=3f
XWCK15 CK15 VSSA cparasitic c=3f

.ends mooring_id_analog
