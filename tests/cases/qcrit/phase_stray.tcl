latches {
    master {m1 m2 m3 m4}
    slave {s1 s2 s3 s4}
}
in_phase {m1 m3 s2 nwm1}
nets {
    write {nwm1}
}
