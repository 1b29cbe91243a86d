* The bias block's outputs are held at the operating point that the same draw gives it, each behind the block's own
* output resistance at that point, so that the slice's kicks on VBC and VBM settle as they do on the bias block.
vheldvbc vbc_held 0 {held_vbc}
rheldvbc vbc_held vbc {held_vbc_resistance}
vheldvbm vbm_held 0 {held_vbm}
rheldvbm vbm_held vbm {held_vbm_resistance}

* loads of the bias block
* VBC carries the 20 fF route of the IREF node (XVBCWIRE), and VBM the 20 fF route of XVBMWIRE and the 50 um square
* MIM capacitor XVBMDECAP at the kit's area capacitance. The MIM capacitor is a plain element here, because the kit's
* cap_cmim draws mismatch and would shift the draws of every device after it.
xheldvbcwire vbc 0 cparasitic c=20f
xheldvbmwire vbm 0 cparasitic c=20f
cheldvbmdecap vbm 0 {50 * 50 * cap_carea}
