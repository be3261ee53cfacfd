output Y {A & B}
drive 2
