.include cgu.spice
.include margin.spice
.include latch.spice

.subckt slice CK MP MN VBC VBM Q V VDDA VSSA
XCGU CK VBC DP DN S VSSA cgu
XMARGIN MP MN VBM DP DN S VSSA margin
XLATCH CK CKB DP DN Q V VDDA VSSA latch

* latch tail clock
XPCK CKB CK VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives one tail gate
XNCK CKB CK VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ drives one tail gate

.ends slice
