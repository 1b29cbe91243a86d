.include slice.spice

.subckt core4 CK0 CK1 CK2 CK3 MP MN VBC VBM Q0 Q1 Q2 Q3 V0 V1 V2 V3 VDDA VSSA
XS0 CK0 MP MN VBC VBM Q0 V0 VDDA VSSA slice
XS1 CK1 MP MN VBC VBM Q1 V1 VDDA VSSA slice
XS2 CK2 MP MN VBC VBM Q2 V2 VDDA VSSA slice
XS3 CK3 MP MN VBC VBM Q3 V3 VDDA VSSA slice

.ends core4
