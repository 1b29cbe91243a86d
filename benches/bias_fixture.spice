* reference and bias block at code 3, driven through a source resistance

iiref vdda vbc dc 2u
rirefout vdda vbc 10meg
vbias_en bias_en_drive 0 {vdd}
rbias_en bias_en_drive bias_en 1k
vtrim0 trim0_drive 0 {vdd}
rtrim0 trim0_drive trimq0 1k
vtrim1 trim1_drive 0 {vdd}
rtrim1 trim1_drive trimq1 1k
vtrim2 trim2_drive 0 0
rtrim2 trim2_drive trimq2 1k
xbias vbc bias_en 0 trimq0 trimq1 trimq2 decide_gated vbm vbn vbp vdda 0 bias
