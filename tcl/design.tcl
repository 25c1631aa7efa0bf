namespace eval pangap {
    # target_slope: chord slope from 27 to 85 C at the zero-TC code, from make characterise at tt
    # dac: ln D(code)/D(16) for codes 0 to 31, the VBE1 current of the model bench's diode run at tt, 27 C
    variable design [dict create \
        target_slope 4.335e-6 \
        curv 12 \
        nf0 1.018 \
        tnf 1.5e-4 \
        tnom_c 27.0 \
        dac {-1.38628 -1.29955 -1.21272 -1.126 -1.03982 -0.953145 -0.866328 -0.779694 -0.693139 -0.606408 -0.51958 -0.432864 -0.34668 -0.260007 -0.17319 -0.0865561 0 0.0867313 0.173559 0.260275 0.346459 0.433132 0.519949 0.606583 0.69314 0.779871 0.866699 0.953415 1.0396 1.12627 1.21309 1.29972}]
}
