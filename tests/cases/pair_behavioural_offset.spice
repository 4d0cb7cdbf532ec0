* pair_nfet_abba_w2000_l150 stand-in: a tanh pair with 30 mV on input A
.subckt pair_nfet_abba_w2000_l150 GA GB DA DB S B
ba DA S I = 10u * (1 + tanh((v(GA) - v(GB) + 30m) / 50m))
bb DB S I = 10u * (1 - tanh((v(GA) - v(GB) + 30m) / 50m))
rs S 0 100k
.ends pair_nfet_abba_w2000_l150
