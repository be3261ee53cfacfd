latches {
    master {m1 m2 m3 m4}
    slave {s1 s2 s3 s4}
}
in_phase {m1 m3 s2 s4}
nets {
    clock {ckm1 ckm2 ckm3 ckm4 cks1 cks2 cks3 cks4}
    reset {rm1 rm3 rs2 rs4}
    data {dn1 dn2 dn3 dn4 dns1 dns2 dns3 dns4 dr2 dr4 sr1 sr3}
    write {nwm1 nwm2 nwm3 nwm4 pwm1 pwm2 pwm3 pwm4 nws1 nws2 nws3 nws4 pws1 pws2 pws3 pws4}
    output {Q Q_N}
}
controls {
    m1 {ckm1 nwm1 pwm1 dn1 dns1}
    m2 {ckm2 nwm2 pwm2 dn2 dns2 dr2}
    m3 {ckm3 nwm3 pwm3 dn3 dns3}
    m4 {ckm4 nwm4 pwm4 dn4 dns4 dr4}
    s1 {cks1 nws1 pws1 sr1}
    s2 {cks2 nws2 pws2}
    s3 {cks3 nws3 pws3 sr3}
    s4 {cks4 nws4 pws4}
}
