output X A
drive 1
