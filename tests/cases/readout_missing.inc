* a readout constants file that lacks rd_b (test input)
.csparam rd_alpha = 10
.csparam rd_a = 681
.csparam rd_c = 0
.csparam rd_mu0 = 0.475
