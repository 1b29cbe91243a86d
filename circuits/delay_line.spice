.subckt delay_tap IN OUT CK VBN VBP VDDA VSSA

* starved inverter
Xstarve_p upper VBP VDDA VDDA sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same w and l as the VBP diode, 250 nA
Xswitch_p slow IN upper VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small, adds little to node slow
Xswitch_n slow IN lower VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, adds little to node slow
Xstarve_n lower VBN VSSA VSSA sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same w and l as the VBN diode, 250 nA
Xwire_slow slow VSSA cparasitic c=1f $ local net inside the tap, 1 fF

* restoring inverter
Xrestore_p OUT slow VDDA VDDA sg13_lv_pmos w=0.3u l=0.22u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ l sets the load on node slow for 5 ns at 250 nA and limits crowbar
Xrestore_n OUT slow VSSA VSSA sg13_lv_nmos w=0.15u l=0.22u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ same l, threshold near mid supply so both edges take 5 ns
Xwire_tap OUT VSSA cparasitic c=1.5f $ tap net to the next tap and the driver, 1.5 fF

* clock driver
Xbuffer_p drive OUT VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small input load on the tap net
Xbuffer_n drive OUT VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum
Xdriver_p CK drive VDDA VDDA sg13_lv_pmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u $ fanout 3, about 0.1 ns edge into 11 fF of slice load
Xdriver_n CK drive VSSA VSSA sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u $ half the pmos width for equal edges
.ends delay_tap

.subckt delay_line DECIDE VBN VBP CK0 CK1 CK2 CK3 CK4 CK5 CK6 CK7 CK8 CK9 CK10 CK11 CK12 CK13 CK14 CK15 VDDA VSSA
X0 DECIDE tap0 CK0 VBN VBP VDDA VSSA delay_tap
X1 tap0 tap1 CK1 VBN VBP VDDA VSSA delay_tap
X2 tap1 tap2 CK2 VBN VBP VDDA VSSA delay_tap
X3 tap2 tap3 CK3 VBN VBP VDDA VSSA delay_tap
X4 tap3 tap4 CK4 VBN VBP VDDA VSSA delay_tap
X5 tap4 tap5 CK5 VBN VBP VDDA VSSA delay_tap
X6 tap5 tap6 CK6 VBN VBP VDDA VSSA delay_tap
X7 tap6 tap7 CK7 VBN VBP VDDA VSSA delay_tap
X8 tap7 tap8 CK8 VBN VBP VDDA VSSA delay_tap
X9 tap8 tap9 CK9 VBN VBP VDDA VSSA delay_tap
X10 tap9 tap10 CK10 VBN VBP VDDA VSSA delay_tap
X11 tap10 tap11 CK11 VBN VBP VDDA VSSA delay_tap
X12 tap11 tap12 CK12 VBN VBP VDDA VSSA delay_tap
X13 tap12 tap13 CK13 VBN VBP VDDA VSSA delay_tap
X14 tap13 tap14 CK14 VBN VBP VDDA VSSA delay_tap
X15 tap14 tap15 CK15 VBN VBP VDDA VSSA delay_tap
.ends delay_line
