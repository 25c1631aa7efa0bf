namespace eval pangap {
    variable design [dict create \
        target_slope 0.0 \
        curv 10 \
        nf0 1.018 \
        tnf 1.5e-4 \
        tnom_c 27.0 \
        dac [lmap code [lrange {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31} 0 end] {expr {0.087*($code - 16)}}]]
}
