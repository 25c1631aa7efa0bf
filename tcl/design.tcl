namespace eval pangap {
    # target_slope: chord slope from 27 to 85 C at the zero-TC code, from make characterise at tt
    # dac: ln D(code)/D(16) for codes 0 to 31, the VBE1 current of the model bench's diode run at tt, 27 C, with every cell extracted
    variable design [dict create \
        target_slope 4.335e-6 \
        curv 12 \
        nf0 1.018 \
        tnf 1.5e-4 \
        tnom_c 27.0 \
        dac {-1.3865 -1.29967 -1.2129 -1.12609 -1.03974 -0.95298 -0.866221 -0.779505 -0.693216 -0.606402 -0.519635 -0.43284 -0.346496 -0.259744 -0.172994 -0.086284 0 0.086807 0.173569 0.260359 0.346699 0.433446 0.520192 0.606898 0.69318 0.779984 0.866742 0.95353 1.03987 1.12661 1.21335 1.30006}]
}
