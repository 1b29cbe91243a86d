* DP and DN wiring of a slice screened alone
* The extracted core carries 15.2 fF on each, of which 1.7 fF lies between them, so each node takes about the other
* 13.5 fF here as a load to ground.
xwdp xdut.dp 0 cparasitic c=13f
xwdn xdut.dn 0 cparasitic c=13f
