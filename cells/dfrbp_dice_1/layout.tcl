tc::begin dfrbp_dice_1 $sizes
tc::columns {
    {nmos {VSS {MNCM1 CLK} ckm1} pmos {VDD {MPCM1 CLK} ckm1}}
    {nmos {m1 {MNWM1A ckm1} nwm1 {MNWM1B dn1} VSS} pmos {m1 {MPWM1A CLK} pwm1 {MPWM1B dn1} VDD}}
    {nmos {dn1 {MND1A D} dns1 {MND1B RESET_B} VSS} pmos {VDD {MPD1A D} dn1 {MPD1B RESET_B} VDD}}
    {nmos {m1 {MNM1 m2} VSS}}
    {nmos {rm1 {MNIM1 RESET_B} VSS {MNRM1 rm1} m1} pmos {rm1 {MPIM1 RESET_B} VDD}}

    {nmos {VSS {MNCM2 CLK} ckm2} pmos {VDD {MPCM2 CLK} ckm2}}
    {nmos {m2 {MNWM2A ckm2} nwm2 {MNWM2B dr2} VSS} pmos {m2 {MPWM2A CLK} pwm2 {MPWM2B dr2} VDD}}
    {nmos {VSS {MNDR2 dn2} dr2} pmos {VDD {MPDR2 dn2} dr2} flip 1}
    {nmos {dn2 {MND2A D} dns2 {MND2B RESET_B} VSS} pmos {VDD {MPD2A D} dn2 {MPD2B RESET_B} VDD}}
    {nmos {m2 {MNM2 m3} VSS}}
    {pmos {m2 {MPM2 m1} VDD {MPM3 m2} m3}}

    {nmos {rm3 {MNIM3 RESET_B} VSS {MNRM3 rm3} m3} pmos {rm3 {MPIM3 RESET_B} VDD}}
    {nmos {dn3 {MND3A D} dns3 {MND3B RESET_B} VSS} pmos {VDD {MPD3A D} dn3 {MPD3B RESET_B} VDD} flip 1}
    {nmos {m3 {MNWM3A ckm3} nwm3 {MNWM3B dn3} VSS} pmos {m3 {MPWM3A CLK} pwm3 {MPWM3B dn3} VDD} flip 1}
    {nmos {VSS {MNCM3 CLK} ckm3} pmos {VDD {MPCM3 CLK} ckm3} flip 1}

    {nmos {m3 {MNM3 m4} VSS} pmos {VDD {MPM4 m3} m4} pad_right pmos}
    {nmos {m4 {MNM4 m1} VSS}}
    {nmos {dn4 {MND4A D} dns4 {MND4B RESET_B} VSS} pmos {VDD {MPD4A D} dn4 {MPD4B RESET_B} VDD} flip 1}
    {nmos {VSS {MNDR4 dn4} dr4} pmos {VDD {MPDR4 dn4} dr4}}
    {nmos {m4 {MNWM4A ckm4} nwm4 {MNWM4B dr4} VSS} pmos {m4 {MPWM4A CLK} pwm4 {MPWM4B dr4} VDD} flip 1}
    {nmos {VSS {MNCM4 CLK} ckm4} pmos {VDD {MPCM4 CLK} ckm4} flip 1}
    {pmos {m1 {MPM1 m4} VDD}}

    {nmos {VSS {MNCS1 CLK} cks1} pmos {VDD {MPCS1 CLK} cks1}}
    {nmos {s1 {MNWS1A CLK} nws1 {MNWS1B sr1} VSS} pmos {s1 {MPWS1A cks1} pws1 {MPWS1B sr1} VDD}}
    {nmos {VSS {MNSR1 m4} sr1} pmos {VDD {MPSR1 m4} sr1} flip 1}
    {nmos {s1 {MNS1 s2} VSS}}

    {nmos {VSS {MNCS2 CLK} cks2} pmos {VDD {MPCS2 CLK} cks2}}
    {nmos {s2 {MNWS2A CLK} nws2 {MNWS2B m4} VSS} pmos {s2 {MPWS2A cks2} pws2 {MPWS2B m4} VDD}}
    {nmos {s2 {MNS2 s3} VSS} pmos {s2 {MPS2 s1} VDD} pad_right pmos}
    {nmos {rs2 {MNIS2 RESET_B} VSS {MNRS2 rs2} s2} pmos {rs2 {MPIS2 RESET_B} VDD}}

    {pmos {s3 {MPS3 s2} VDD}}
    {nmos {VSS {MNSR3 m4} sr3} pmos {VDD {MPSR3 m4} sr3}}
    {nmos {s3 {MNWS3A CLK} nws3 {MNWS3B sr3} VSS} pmos {s3 {MPWS3A cks3} pws3 {MPWS3B sr3} VDD} flip 1}
    {nmos {VSS {MNCS3 CLK} cks3} pmos {VDD {MPCS3 CLK} cks3} flip 1}

    {nmos {s3 {MNS3 s4} VSS}}
    {nmos {s4 {MNS4 s1} VSS} pmos {s4 {MPS4 s3} VDD} pad_right pmos}
    {nmos {rs4 {MNIS4 RESET_B} VSS {MNRS4 rs4} s4} pmos {rs4 {MPIS4 RESET_B} VDD}}
    {nmos {s4 {MNWS4A CLK} nws4 {MNWS4B m4} VSS} pmos {s4 {MPWS4A cks4} pws4 {MPWS4B m4} VDD} flip 1}
    {nmos {VSS {MNCS4 CLK} cks4} pmos {VDD {MPCS4 CLK} cks4} flip 1}
    {pmos {s1 {MPS1 s4} VDD}}

    {nmos {VSS {MNQ s1} Q} pmos {VDD {MPQ s1} Q}}
    {nmos {VSS {MNQN s4} Q_N} pmos {VDD {MPQN s4} Q_N}}
}
tc::pin CLK input
tc::pin D input
tc::pin RESET_B input
tc::pin Q output
tc::pin Q_N output
tc::node_labels {m1 m2 m3 m4 s1 s2 s3 s4}
