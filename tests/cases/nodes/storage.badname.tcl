latches {
    one {m1 m2 m3 m4}
}
nets {
    clock {ck ck\[1\]}
}
