* DP and DN wiring of a slice simulated alone
* The extracted core carries 16.2 fF on each, of which 1.9 fF lies between them, so each node takes about the other
* 14.3 fF here as a load to ground.
.subckt slice_wiring DP DN
XWDP DP 0 cparasitic c=14f
XWDN DN 0 cparasitic c=14f
.ends slice_wiring
