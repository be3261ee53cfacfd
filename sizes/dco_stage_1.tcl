MN1 {w 0.74 l 0.13 ng 2}
MP1 {w 1.12 l 0.13 ng 2}
MV0 {w 0.70 l 0.35 ng 1}
MV1 {w 1.40 l 0.35 ng 2}
MV2 {w 2.80 l 0.35 ng 4}
