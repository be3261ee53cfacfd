latches {
    master {m1 m2 m3 m4}
    slave {s1 s2 s3 s4}
}
nets {
    clock {ckm1 ckm2 ckm3 ckm4 cks1 cks2 cks3 cks4}
    reset {rm1 rm3 rs2 rs4}
    data {dn1 dn2 dn3 dn4 dns1 dns2 dns3 dns4 dr2 dr4 sr1 sr3}
    write {nwm1 nwm2 nwm3 nwm4 pwm1 pwm2 pwm3 pwm4 nws1 nws2 nws3 nws4 pws1 pws2 pws3 pws4}
    output {Q Q_N}
}
