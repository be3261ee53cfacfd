latches {
    one {m1 m2 m1 m4}
}
nets {
    clock {ck ckb}
}
