MN1 {w 2.70 l 0.13 ng 6}
MP1 {w 4.38 l 0.13 ng 6}
