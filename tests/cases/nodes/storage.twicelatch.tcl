latches {
    one {m1 m2 m3 m4}
    one {s1 s2 s3 s4}
}
nets {
    clock {ck ckb}
}
