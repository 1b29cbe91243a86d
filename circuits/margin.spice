.subckt margin MP MN VBM DP DN S VSSA

* plus leg on DP
XMP DP VBM SP VSSA sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long mirror device, 0.6 um2 keeps Im within about 13 %
XSP SP MP S VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ source switch, drain cap stays on DP in every state

* minus leg on DN
XMN DN VBM SN VSSA sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ equal to XMP
XSN SN MN S VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ equal to XSP

.ends margin
