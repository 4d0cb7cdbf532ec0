* pair_nfet_abba_w2000_l150 stand-in: fixed drain currents that never balance
.subckt pair_nfet_abba_w2000_l150 GA GB DA DB S B
ba DA S I = 11u
bb DB S I = 9u
rs S 0 100k
.ends pair_nfet_abba_w2000_l150
