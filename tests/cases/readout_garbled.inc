* a readout constants file with a garbled line (test input)
.csparam rd_alpha = 10
.csparam rd_a = six hundred
.csparam rd_b = 296.5
.csparam rd_c = 0
.csparam rd_mu0 = 0.475
