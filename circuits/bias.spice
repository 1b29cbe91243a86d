.subckt bias IREF BIAS_EN TRIMQ0 TRIMQ1 TRIMQ2 VBM VBN VBP VDDA VSSA

* enable and trim inverters
XENABLEP bias_en_n BIAS_EN VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives five switch gates
XENABLEN bias_en_n BIAS_EN VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum
XTRIM0P trimq0_n TRIMQ0 VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum
XTRIM0N trimq0_n TRIMQ0 VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum
XTRIM1P trimq1_n TRIMQ1 VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum
XTRIM1N trimq1_n TRIMQ1 VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum
XTRIM2P trimq2_n TRIMQ2 VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum
XTRIM2N trimq2_n TRIMQ2 VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum

* cgu replica
* The IREF pin is the replica's gate and drain, and the slices take it as VBC.
XREPLICA1 IREF IREF VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ cgu device
XREPLICA2 IREF IREF VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ cgu device
XREPLICA3 IREF IREF VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ cgu device
XREPLICA4 IREF IREF VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ cgu device
XREPLICA5 IREF IREF VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ cgu device
XREPLICA6 IREF IREF VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ cgu device
XREPLICA7 IREF IREF VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ cgu device
XREPLICA8 IREF IREF VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ cgu device
XREPLICA9 IREF IREF VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ cgu device
XREPLICA10 IREF IREF VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ cgu device
XREPLICA11 IREF IREF VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ cgu device
XREPLICA12 IREF IREF VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ cgu device
XREPLICA13 IREF IREF VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ cgu device
XREPLICA14 IREF IREF VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ cgu device
XREPLICA15 IREF IREF VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ cgu device
XREPLICA16 IREF IREF VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ cgu device
XVBCWIRE IREF VSSA cparasitic c=20f $ 16 slices of route, estimated

* vbp leg
* The sink stays uncascoded because the cascode bias below is fed from VBP, so the
* block starts from IREF alone. Its drain sits near 0.8 V, so its width is set for 250 nA at tt.
XVBPSWITCH vbp_source bias_en_n VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ under 1 mV at 250 nA
XVBPDIODE VBP VBP vbp_source VDDA sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ starve device
XVBPSINK VBP IREF VSSA VSSA sg13_lv_nmos w=0.36u l=0.13u as=0.1224p ad=0.1224p ps=1.4u pd=1.4u $ 250 nA at tt
XVBPPULLDOWN VBP bias_en_n VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum
XVBPWIRE VBP VSSA cparasitic c=10f $ delay line route, estimated

* vbn leg
XVBNFEEDSWITCH vbn_feed_source bias_en_n VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as the vbp switch
XVBNFEED VBN VBP vbn_feed_source VDDA sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ copy of the vbp diode
XVBNDIODE VBN VBN vbn_source VSSA sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ starve device
XVBNSWITCH vbn_source BIAS_EN VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ under 1 mV at 250 nA
XVBNPULLUP VBN BIAS_EN VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum
XVBNWIRE VBN VSSA cparasitic c=10f $ delay line route, estimated

* cascode bias
* A bare CGU device at 0.9 V drain carries about 40% more than the diode at IREF, so the
* master drain is held near IREF. The stack below copies IREF and adds one cascode Vgs.
XCASCODEFEEDSWITCH cascode_feed_source bias_en_n VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
XCASCODEFEED cascode_gate VBP cascode_feed_source VDDA sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ half the vbp leg
XCASCODEDIODE cascode_gate cascode_gate cascode_foot VSSA sg13_lv_nmos w=7u l=0.5u as=2.38p ad=2.38p ps=14.68u pd=14.68u $ master drain within 50 mV of IREF
XCASCODEFOOT cascode_foot cascode_foot VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ cgu device, sits near IREF

* margin master
XMASTER master_drain IREF master_source VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ cgu device
XMASTERSWITCH master_source BIAS_EN VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 0.2 mV at 125 nA, as the slice ground switch
XMASTERCASCODE margin_gate cascode_gate master_drain VSSA sg13_lv_nmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ wide for 100 mV headroom at ss_cold
XMASTERPULLUP margin_gate BIAS_EN VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum
XUNITDIODE1 margin_gate margin_gate VDDA VDDA sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ margin unit, low w/l keeps it far above its off leakage at ff_hot
XUNITDIODE2 margin_gate margin_gate VDDA VDDA sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ margin unit, low w/l keeps it far above its off leakage at ff_hot
XUNITDIODE3 margin_gate margin_gate VDDA VDDA sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ margin unit, low w/l keeps it far above its off leakage at ff_hot
XUNITDIODE4 margin_gate margin_gate VDDA VDDA sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ margin unit, low w/l keeps it far above its off leakage at ff_hot
XUNITDIODE5 margin_gate margin_gate VDDA VDDA sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ margin unit, low w/l keeps it far above its off leakage at ff_hot
XUNITDIODE6 margin_gate margin_gate VDDA VDDA sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ margin unit, low w/l keeps it far above its off leakage at ff_hot
XUNITDIODE7 margin_gate margin_gate VDDA VDDA sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ margin unit, low w/l keeps it far above its off leakage at ff_hot
XUNITDIODE8 margin_gate margin_gate VDDA VDDA sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ margin unit, low w/l keeps it far above its off leakage at ff_hot
XUNITDIODE9 margin_gate margin_gate VDDA VDDA sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ margin unit, low w/l keeps it far above its off leakage at ff_hot
XUNITDIODE10 margin_gate margin_gate VDDA VDDA sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ margin unit, low w/l keeps it far above its off leakage at ff_hot
XUNITDIODE11 margin_gate margin_gate VDDA VDDA sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ margin unit, low w/l keeps it far above its off leakage at ff_hot
XUNITDIODE12 margin_gate margin_gate VDDA VDDA sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ margin unit, low w/l keeps it far above its off leakage at ff_hot
XUNITDIODE13 margin_gate margin_gate VDDA VDDA sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ margin unit, low w/l keeps it far above its off leakage at ff_hot
XUNITDIODE14 margin_gate margin_gate VDDA VDDA sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ margin unit, low w/l keeps it far above its off leakage at ff_hot
XUNITDIODE15 margin_gate margin_gate VDDA VDDA sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ margin unit, low w/l keeps it far above its off leakage at ff_hot
XUNITDIODE16 margin_gate margin_gate VDDA VDDA sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ margin unit, low w/l keeps it far above its off leakage at ff_hot
XUNITDIODE17 margin_gate margin_gate VDDA VDDA sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ margin unit, low w/l keeps it far above its off leakage at ff_hot
XUNITDIODE18 margin_gate margin_gate VDDA VDDA sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ margin unit, low w/l keeps it far above its off leakage at ff_hot
XUNITDIODE19 margin_gate margin_gate VDDA VDDA sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ margin unit, low w/l keeps it far above its off leakage at ff_hot
XUNITDIODE20 margin_gate margin_gate VDDA VDDA sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ margin unit, low w/l keeps it far above its off leakage at ff_hot

* margin legs
* An off leg has its gates pulled to VDDA. A switch in the drain instead leaks several
* nA into VBM at ff_hot, where VBM is under 30 mV at code 0.
XLEGBASE VBM margin_gate VDDA VDDA sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ margin unit, low w/l keeps it far above its off leakage at ff_hot
XLEG0PASS trim0_gate trimq0_n margin_gate VDDA sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long, low leakage
XLEG0OFF trim0_gate TRIMQ0 VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long, low leakage
XLEG0A VBM trim0_gate VDDA VDDA sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ margin unit, low w/l keeps it far above its off leakage at ff_hot
XLEG1PASS trim1_gate trimq1_n margin_gate VDDA sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long, low leakage
XLEG1OFF trim1_gate TRIMQ1 VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long, low leakage
XLEG1A VBM trim1_gate VDDA VDDA sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ margin unit, low w/l keeps it far above its off leakage at ff_hot
XLEG1B VBM trim1_gate VDDA VDDA sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ margin unit, low w/l keeps it far above its off leakage at ff_hot
XLEG2PASS trim2_gate trimq2_n margin_gate VDDA sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long, low leakage
XLEG2OFF trim2_gate TRIMQ2 VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long, low leakage
XLEG2A VBM trim2_gate VDDA VDDA sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ margin unit, low w/l keeps it far above its off leakage at ff_hot
XLEG2B VBM trim2_gate VDDA VDDA sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ margin unit, low w/l keeps it far above its off leakage at ff_hot
XLEG2C VBM trim2_gate VDDA VDDA sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ margin unit, low w/l keeps it far above its off leakage at ff_hot
XLEG2D VBM trim2_gate VDDA VDDA sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ margin unit, low w/l keeps it far above its off leakage at ff_hot

* margin replica
* Every DP and DN fall couples charge into VBM through the margin devices, about 16 fC a decision, so the
* replica carries 24 times the code current and a capacitor holds VBM within a few millivolts while the late
* slots integrate. The fingered devices take their junction areas from the kit.
XMARGIN VBM VBM VSSA VSSA sg13_lv_nmos w=7.2u l=2u ng=24 $ 24 slice margin devices, 24 times the gm of one
XREPLICALEGBASE VBM margin_gate VDDA VDDA sg13_lv_pmos w=3.45u l=2u ng=23 $ 23 more margin units beside XLEGBASE
XREPLICALEG0 VBM trim0_gate VDDA VDDA sg13_lv_pmos w=3.45u l=2u ng=23 $ 23 more copies of XLEG0A
XREPLICALEG1 VBM trim1_gate VDDA VDDA sg13_lv_pmos w=6.9u l=2u ng=46 $ 23 more copies of XLEG1A and XLEG1B
XREPLICALEG2 VBM trim2_gate VDDA VDDA sg13_lv_pmos w=13.8u l=2u ng=92 $ 23 more copies of XLEG2A to XLEG2D
XVBMDECAP VBM VSSA cap_cmim w=50u l=50u $ 3.75 pF, VBM droop about 2 mV a decision, drawn over the core
XVBMWIRE VBM VSSA cparasitic c=20f $ 16 slices of route, estimated

.ends bias
