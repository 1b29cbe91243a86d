.subckt level_shifter IN OUT VDDD VSSD VDDA VSSA

* input inverter on the controller supply
XPI INB IN VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives one shifter gate
XNI INB IN VSSD VSSD sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ drives one shifter gate

* cross-coupled shifter on the analog supply
XNS OUTB IN VSSA VSSA sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ overpowers XPS with 1.08 V gates against 1.32 V
XNR OUTX INB VSSA VSSA sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ equal to XNS
XPS OUTB OUTX VDDA VDDA sg13_lv_pmos w=0.15u l=0.4u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak and long, so the pull-downs win
XPR OUTX OUTB VDDA VDDA sg13_lv_pmos w=0.15u l=0.4u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ equal to XPS

* output driver
XPO OUT OUTB VDDA VDDA sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives a rail to 16 slices or the delay line
XNO OUT OUTB VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives a rail to 16 slices or the delay line

.ends level_shifter
