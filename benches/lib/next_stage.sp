* Next stage: outp and outn held at 0.6 V with 1 pF each; i(vlp) and i(vln) are the output currents
vlp lp 0 0.6
rlp outp lp 10
clp outp 0 1p
vln ln 0 0.6
rln outn ln 10
cln outn 0 1p
