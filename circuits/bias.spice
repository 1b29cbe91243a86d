.subckt bias IREF BIAS_EN DECIDE TRIMQ0 TRIMQ1 TRIMQ2 DECIDE_GATED VBM VBN VBP VDDA VSSA

* enable and trim inverters
XENABLEP bias_en_n enable VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives five switch gates
XENABLEN bias_en_n enable VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum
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
* block starts from IREF alone. It is a stack of fingers with five times the replica's gate
* area, so its own mismatch adds little to the starve currents. Its fingers are 0.35 um long,
* which brings the stack near moderate inversion, so a shift of VBC from the replica's own
* mismatch moves the starve currents about a third less than through a CGU-length device.
XVBPSWITCH vbp_source bias_en_n VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ under 1 mV at 250 nA
XVBPDIODE VBP VBP vbp_source VDDA sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ starve device
XVBPSINK1 VBP IREF vbp_stack1 VSSA sg13_lv_nmos w=0.45u l=0.35u ng=3 as=0.108p ad=0.108p ps=2.04u pd=2.04u $ three fingers, ten levels give 250 nA at tt over five times the replica's area
XVBPSINK2 vbp_stack1 IREF vbp_stack2 VSSA sg13_lv_nmos w=0.45u l=0.35u ng=3 as=0.108p ad=0.108p ps=2.04u pd=2.04u $ as the first level
XVBPSINK3 vbp_stack2 IREF vbp_stack3 VSSA sg13_lv_nmos w=0.45u l=0.35u ng=3 as=0.108p ad=0.108p ps=2.04u pd=2.04u $ as the first level
XVBPSINK4 vbp_stack3 IREF vbp_stack4 VSSA sg13_lv_nmos w=0.45u l=0.35u ng=3 as=0.108p ad=0.108p ps=2.04u pd=2.04u $ as the first level
XVBPSINK5 vbp_stack4 IREF vbp_stack5 VSSA sg13_lv_nmos w=0.45u l=0.35u ng=3 as=0.108p ad=0.108p ps=2.04u pd=2.04u $ as the first level
XVBPSINK6 vbp_stack5 IREF vbp_stack6 VSSA sg13_lv_nmos w=0.45u l=0.35u ng=3 as=0.108p ad=0.108p ps=2.04u pd=2.04u $ as the first level
XVBPSINK7 vbp_stack6 IREF vbp_stack7 VSSA sg13_lv_nmos w=0.45u l=0.35u ng=3 as=0.108p ad=0.108p ps=2.04u pd=2.04u $ as the first level
XVBPSINK8 vbp_stack7 IREF vbp_stack8 VSSA sg13_lv_nmos w=0.45u l=0.35u ng=3 as=0.108p ad=0.108p ps=2.04u pd=2.04u $ as the first level
XVBPSINK9 vbp_stack8 IREF vbp_stack9 VSSA sg13_lv_nmos w=0.45u l=0.35u ng=3 as=0.108p ad=0.108p ps=2.04u pd=2.04u $ as the first level
XVBPSINK10 vbp_stack9 IREF VSSA VSSA sg13_lv_nmos w=0.45u l=0.35u ng=3 as=0.108p ad=0.108p ps=2.04u pd=2.04u $ as the first level
XVBPPULLDOWN VBP bias_en_n VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum
XVBPWIRE VBP VSSA cparasitic c=10f $ delay line route, estimated

* vbn leg
XVBNFEEDSWITCH vbn_feed_source bias_en_n VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as the vbp switch
XVBNFEED VBN VBP vbn_feed_source VDDA sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ copy of the vbp diode
XVBNDIODE VBN VBN vbn_source VSSA sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ starve device
XVBNSWITCH vbn_source enable VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ under 1 mV at 250 nA
XVBNPULLUP VBN enable VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum
XVBNWIRE VBN VSSA cparasitic c=10f $ delay line route, estimated

* cascode bias
* A bare CGU device at 0.9 V drain carries about 40% more than the diode at IREF, so the
* master drain is held near IREF. The stack below copies IREF and adds one cascode Vgs.
XCASCODEFEEDSWITCH cascode_feed_source bias_en_n VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
XCASCODEFEED cascode_gate VBP cascode_feed_source VDDA sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ half the vbp leg
XCASCODEDIODE cascode_gate cascode_gate cascode_foot VSSA sg13_lv_nmos w=7u l=0.5u as=2.38p ad=2.38p ps=14.68u pd=14.68u $ master drain within 50 mV of IREF
XCASCODEFOOT cascode_foot cascode_foot VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ cgu device, sits near IREF

* margin master
* The master is a stack of fingers with five times the replica's gate area at one replica
* finger's current, so its mismatch against the replica stays small. A stack of CGU-length
* fingers lacks the drain-induced barrier lowering of a single device and drifts 14% low at
* ss_cold and 21% high at ff_hot against a replica finger, so the fingers are 0.2 um long,
* where the stack stays within 6%.
XMASTER1 master_drain IREF master_stack1 VSSA sg13_lv_nmos w=0.6u l=0.2u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u $ four fingers, 13 levels carry IREF/16 over five times the replica's area
XMASTER2 master_stack1 IREF master_stack2 VSSA sg13_lv_nmos w=0.6u l=0.2u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u $ as the first level
XMASTER3 master_stack2 IREF master_stack3 VSSA sg13_lv_nmos w=0.6u l=0.2u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u $ as the first level
XMASTER4 master_stack3 IREF master_stack4 VSSA sg13_lv_nmos w=0.6u l=0.2u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u $ as the first level
XMASTER5 master_stack4 IREF master_stack5 VSSA sg13_lv_nmos w=0.6u l=0.2u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u $ as the first level
XMASTER6 master_stack5 IREF master_stack6 VSSA sg13_lv_nmos w=0.6u l=0.2u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u $ as the first level
XMASTER7 master_stack6 IREF master_stack7 VSSA sg13_lv_nmos w=0.6u l=0.2u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u $ as the first level
XMASTER8 master_stack7 IREF master_stack8 VSSA sg13_lv_nmos w=0.6u l=0.2u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u $ as the first level
XMASTER9 master_stack8 IREF master_stack9 VSSA sg13_lv_nmos w=0.6u l=0.2u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u $ as the first level
XMASTER10 master_stack9 IREF master_stack10 VSSA sg13_lv_nmos w=0.6u l=0.2u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u $ as the first level
XMASTER11 master_stack10 IREF master_stack11 VSSA sg13_lv_nmos w=0.6u l=0.2u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u $ as the first level
XMASTER12 master_stack11 IREF master_stack12 VSSA sg13_lv_nmos w=0.6u l=0.2u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u $ as the first level
XMASTER13 master_stack12 IREF master_source VSSA sg13_lv_nmos w=0.6u l=0.2u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u $ as the first level
XMASTERSWITCH master_source enable VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 0.2 mV at 125 nA, as the slice ground switch
XMASTERCASCODE margin_gate cascode_gate master_drain VSSA sg13_lv_nmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ wide for 100 mV headroom at ss_cold
XMASTERPULLUP margin_gate enable VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum
* twenty margin unit diodes, one instance each so that each draws its own mismatch
XUNITDIODE1 margin_gate margin_gate VDDA VDDA sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ margin unit, low w/l keeps each far above its off leakage at ff_hot
XUNITDIODE2 margin_gate margin_gate VDDA VDDA sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as XUNITDIODE1
XUNITDIODE3 margin_gate margin_gate VDDA VDDA sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as XUNITDIODE1
XUNITDIODE4 margin_gate margin_gate VDDA VDDA sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as XUNITDIODE1
XUNITDIODE5 margin_gate margin_gate VDDA VDDA sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as XUNITDIODE1
XUNITDIODE6 margin_gate margin_gate VDDA VDDA sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as XUNITDIODE1
XUNITDIODE7 margin_gate margin_gate VDDA VDDA sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as XUNITDIODE1
XUNITDIODE8 margin_gate margin_gate VDDA VDDA sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as XUNITDIODE1
XUNITDIODE9 margin_gate margin_gate VDDA VDDA sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as XUNITDIODE1
XUNITDIODE10 margin_gate margin_gate VDDA VDDA sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as XUNITDIODE1
XUNITDIODE11 margin_gate margin_gate VDDA VDDA sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as XUNITDIODE1
XUNITDIODE12 margin_gate margin_gate VDDA VDDA sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as XUNITDIODE1
XUNITDIODE13 margin_gate margin_gate VDDA VDDA sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as XUNITDIODE1
XUNITDIODE14 margin_gate margin_gate VDDA VDDA sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as XUNITDIODE1
XUNITDIODE15 margin_gate margin_gate VDDA VDDA sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as XUNITDIODE1
XUNITDIODE16 margin_gate margin_gate VDDA VDDA sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as XUNITDIODE1
XUNITDIODE17 margin_gate margin_gate VDDA VDDA sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as XUNITDIODE1
XUNITDIODE18 margin_gate margin_gate VDDA VDDA sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as XUNITDIODE1
XUNITDIODE19 margin_gate margin_gate VDDA VDDA sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as XUNITDIODE1
XUNITDIODE20 margin_gate margin_gate VDDA VDDA sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as XUNITDIODE1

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
* replica carries 20 times the code current and a capacitor holds VBM within a few millivolts while the late
* slots integrate. The fingered devices take their junction areas from the kit.
XMARGIN VBM VBM VSSA VSSA sg13_lv_nmos w=6u l=2u ng=20 $ 20 slice margin devices, 20 times the gm of one, keeps the block under 4 uA at ff and -40 C
XREPLICALEGBASE VBM margin_gate VDDA VDDA sg13_lv_pmos w=2.85u l=2u ng=19 $ 19 more margin units beside XLEGBASE
XREPLICALEG0 VBM trim0_gate VDDA VDDA sg13_lv_pmos w=2.85u l=2u ng=19 $ 19 more copies of XLEG0A
XREPLICALEG1 VBM trim1_gate VDDA VDDA sg13_lv_pmos w=5.7u l=2u ng=38 $ 19 more copies of XLEG1A and XLEG1B
XREPLICALEG2 VBM trim2_gate VDDA VDDA sg13_lv_pmos w=11.4u l=2u ng=76 $ 19 more copies of XLEG2A to XLEG2D
XVBMDECAP VBM VSSA cap_cmim w=50u l=50u $ 3.75 pF, VBM droop about 2 mV a decision, drawn over the core
XVBMWIRE VBM VSSA cparasitic c=20f $ 16 slices of route, estimated

* reference check
* Without a reference every starve device is off and the taps leave slice clocks high, so the internal enable and
* DECIDE stay low until sixteen CGU fingers at VBC pull the check node below a pull-up that needs no reference.
* While the check fails the keeper shorts half of the pull-up, which holds the node near VDDA against the fingers'
* leakage at ff_hot and sets the trip point near 45 nA of IREF. With BIAS_EN low the switch opens the fingers' path
* and the pull-up returns the check to its failing state.
* The check comes last in the block so that the devices above keep their mismatch draws.
XCHECKPULLUP1 check_stack1 VSSA VDDA VDDA sg13_lv_pmos w=0.15u l=25u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ eight levels give 22 to 27 nA with no reference
XCHECKPULLUP2 check_stack2 VSSA check_stack1 VDDA sg13_lv_pmos w=0.15u l=25u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as the first level
XCHECKPULLUP3 check_stack3 VSSA check_stack2 VDDA sg13_lv_pmos w=0.15u l=25u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as the first level
XCHECKPULLUP4 check_stack4 VSSA check_stack3 VDDA sg13_lv_pmos w=0.15u l=25u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as the first level
XCHECKPULLUP5 check_stack5 VSSA check_stack4 VDDA sg13_lv_pmos w=0.15u l=25u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as the first level
XCHECKPULLUP6 check_stack6 VSSA check_stack5 VDDA sg13_lv_pmos w=0.15u l=25u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as the first level
XCHECKPULLUP7 check_stack7 VSSA check_stack6 VDDA sg13_lv_pmos w=0.15u l=25u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as the first level
XCHECKPULLUP8 check_node VSSA check_stack7 VDDA sg13_lv_pmos w=0.15u l=25u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as the first level
XCHECKKEEPER check_stack4 enable VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, shorts four levels while the check fails
XCHECKFINGER1 check_node IREF check_source VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ cgu device
XCHECKFINGER2 check_node IREF check_source VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ cgu device
XCHECKFINGER3 check_node IREF check_source VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ cgu device
XCHECKFINGER4 check_node IREF check_source VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ cgu device
XCHECKFINGER5 check_node IREF check_source VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ cgu device
XCHECKFINGER6 check_node IREF check_source VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ cgu device
XCHECKFINGER7 check_node IREF check_source VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ cgu device
XCHECKFINGER8 check_node IREF check_source VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ cgu device
XCHECKFINGER9 check_node IREF check_source VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ cgu device
XCHECKFINGER10 check_node IREF check_source VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ cgu device
XCHECKFINGER11 check_node IREF check_source VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ cgu device
XCHECKFINGER12 check_node IREF check_source VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ cgu device
XCHECKFINGER13 check_node IREF check_source VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ cgu device
XCHECKFINGER14 check_node IREF check_source VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ cgu device
XCHECKFINGER15 check_node IREF check_source VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ cgu device
XCHECKFINGER16 check_node IREF check_source VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ cgu device
XCHECKSWITCH check_source BIAS_EN VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, off with BIAS_EN low, so the pull-up draws nothing
* The enable is a NOR of the check node and BIAS_EN inverted. The check node lags VDDA during the supply ramp, and
* with an inverter alone the enable followed the ramp and then fell through the keeper's loop as VDDA settled, a
* regeneration inside a long time step that ended a whole-circuit run.
XCHECKOFFP bias_off BIAS_EN VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum
XCHECKOFFN bias_off BIAS_EN VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum
* The BIAS_EN device sits at VDDA. Below the long device its falling gate drove the node between them 1.4 V under
* VSSA while the check node still held the long device off, and a whole-circuit run stopped as the check then turned.
XCHECKP enable check_node enable_stack VDDA sg13_lv_pmos w=0.15u l=5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long, so a check node a little below VDDA leaks little through it
XCHECKPOFF enable_stack bias_off VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, in series with the long pmos
XCHECKN enable check_node VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum
XCHECKNOFF enable bias_off VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, holds the enable low while BIAS_EN is low

* decide gate
XDECIDEP1 decide_n DECIDE VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ rise close to the fall of the series pair
XDECIDEP2 decide_n enable VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ equal to XDECIDEP1
XDECIDEN1 decide_n DECIDE decide_stack VSSA sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ DECIDE at the output for the faster edge
XDECIDEN2 decide_stack enable VSSA VSSA sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ equal to XDECIDEN1
XDECIDEOUTP DECIDE_GATED decide_n VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ drives the first tap
XDECIDEOUTN DECIDE_GATED decide_n VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ half the pmos width for equal edges

.ends bias
