* DP and DN wiring of a slice screened alone
* The extracted core carries 16.2 fF on each, of which 1.9 fF lies between them, so each node takes about the other
* 14.3 fF here as a load to ground.
xwdp xdut.dp 0 cparasitic c=14f
xwdn xdut.dn 0 cparasitic c=14f
