latches {
    one {m1 m2 m3 m9}
}
nets {
    clock {ck ckb}
    output {Q}
}
