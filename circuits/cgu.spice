.subckt cgu CK VBC DP DN S VSSA

* current pair
XM1 DP VBC S VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum area, so local mismatch dominates
XM2 DN VBC S VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ equal to XM1

* ground switch
XSW S CK VSSA VSSA sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 250 nA at a few mV drop, shared with the margin legs

.ends cgu
