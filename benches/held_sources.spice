* The bias block's outputs are held at the operating point that the same draw gives it. One slice's margin devices
* move the real VBM by about 0.3 mV a decision against its decoupling capacitor, and margin_in_place measures that
* droop with all sixteen slices.
vheldvbc vbc 0 {held_vbc}
vheldvbm vbm 0 {held_vbm}
