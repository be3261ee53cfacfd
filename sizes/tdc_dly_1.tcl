MN1 {w 0.45 l 0.13 ng 1}
MP1 {w 0.70 l 0.13 ng 1}
MN2 {w 0.74 l 0.13 ng 2}
MP2 {w 1.00 l 0.13 ng 2}
