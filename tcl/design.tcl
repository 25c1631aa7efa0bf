namespace eval pangap {
    # target_slope: chord slope from 27 to 85 C at the zero-TC code, from make characterise at tt
    # dac: ln D(code)/D(16) for codes 0 to 31, from the pangap_vbe1 block bench at tt, 27 C
    variable design [dict create \
        target_slope 4.335e-6 \
        curv 12 \
        nf0 1.018 \
        tnf 1.5e-4 \
        tnom_c 27.0 \
        dac {-1.38628 -1.29948 -1.21275 -1.12597 -1.03972 -0.952979 -0.866304 -0.779625 -0.693141 -0.606339 -0.519609 -0.432832 -0.346576 -0.259838 -0.173164 -0.0864841 0 0.0868021 0.173532 0.260309 0.346564 0.433302 0.519976 0.606656 0.693141 0.779943 0.866673 0.953449 1.0397 1.12644 1.21312 1.2998 }]
}
