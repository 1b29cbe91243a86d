* The bias block's outputs are held at the operating point that the same draw gives it. One slice moves the real VBM
* by about a sixteenth of the 2 mV droop that margin_in_place measures with all sixteen slices.
vheldvbc vbc 0 {held_vbc}
vheldvbm vbm 0 {held_vbm}
