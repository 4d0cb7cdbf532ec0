* pair_nfet_abba_w2000_l150 stand-in: a square-root cusp on which secant steps circle the root
.subckt pair_nfet_abba_w2000_l150 GA GB DA DB S B
ba DA S I = 10u + 30u * sgn(v(GA) - v(GB) - 30m) * sqrt(abs(v(GA) - v(GB) - 30m))
bb DB S I = 10u - 30u * sgn(v(GA) - v(GB) - 30m) * sqrt(abs(v(GA) - v(GB) - 30m))
rs S 0 100k
.ends pair_nfet_abba_w2000_l150
