latches {
    master {m1 m2}
    slave {s2 s1}
}
in_phase {m1 s2}
nets {}
