* DP and DN wiring of a slice simulated alone
* The extracted core carries 19.4 fF on each, of which 2.2 fF lies between them, so each node takes about the other
* 17.2 fF here as a load to ground.
.subckt slice_wiring DP DN
XWDP DP 0 cparasitic c=17f
XWDN DN 0 cparasitic c=17f
.ends slice_wiring
