.include cgu.spice
.include margin.spice
.include latch.spice

.subckt slice CK MP MN VBC VBM Q V VDDA VSSA
XCGU CK VBC DP DN S VSSA cgu
XMARGIN MP MN VBM DP DN S VSSA margin
XLATCH CK DP DN Q V VDDA VSSA latch

.ends slice
