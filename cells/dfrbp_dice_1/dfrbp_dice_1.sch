v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {data gates, one for each master node} -140 -410 0 0 0.5 0.5 {}
T {dn1 to dn4 are D NAND RESET_B, dr2 and dr4 their inverses} -140 -365 0 0 0.3 0.3 {}
T {clock inverters, one for each write path} -140 450 0 0 0.5 0.5 {}
T {master write paths, open while CLK is low} -140 1310 0 0 0.5 0.5 {}
T {master DICE latch} 1060 1310 0 0 0.5 0.5 {}
T {node k is pulled up by node k-1 and down by node k+1} 1060 1355 0 0 0.3 0.3 {}
T {RESET_B low pulls m1 and m3 low, each through its own inverter and pull-down,} 1060 1375 0 0 0.3 0.3 {}
T {so no reset net reaches two nodes of the latch} 1060 1395 0 0 0.3 0.3 {}
T {slave write paths, open while CLK is high} -140 2170 0 0 0.5 0.5 {}
T {every path reads m4, nodes 1 and 3 through sr1 and sr3} -140 2215 0 0 0.3 0.3 {}
T {slave DICE latch} 1580 2170 0 0 0.5 0.5 {}
T {node k is pulled up by node k-1 and down by node k+1} 1580 2215 0 0 0.3 0.3 {}
T {RESET_B low pulls s2 and s4 low, each through its own inverter and pull-down,} 1580 2235 0 0 0.3 0.3 {}
T {so no reset net reaches two nodes of the latch} 1580 2255 0 0 0.3 0.3 {}
T {outputs} 4100 2170 0 0 0.5 0.5 {}
N 20 -120 20 -290 {lab=VDD}
N 280 -120 280 -290 {lab=VDD}
N 20 -60 20 -30 {lab=dn1}
N 20 -30 20 0 {lab=dn1}
N 20 0 20 60 {lab=dn1}
N 20 -30 280 -30 {lab=dn1}
N 280 -60 280 -30 {lab=dn1}
N 20 0 80 0 {lab=dn1}
N 20 120 20 180 {lab=dns1}
N 20 240 20 290 {lab=VSS}
N 20 -90 30 -90 {lab=VDD}
N 30 -90 30 -290 {lab=VDD}
N 280 -90 290 -90 {lab=VDD}
N 290 -90 290 -290 {lab=VDD}
N 20 90 30 90 {lab=VSS}
N 20 210 30 210 {lab=VSS}
N 30 90 30 290 {lab=VSS}
N 540 -120 540 -290 {lab=VDD}
N 800 -120 800 -290 {lab=VDD}
N 540 -60 540 -30 {lab=dn2}
N 540 -30 540 0 {lab=dn2}
N 540 0 540 60 {lab=dn2}
N 540 -30 800 -30 {lab=dn2}
N 800 -60 800 -30 {lab=dn2}
N 540 0 600 0 {lab=dn2}
N 540 120 540 180 {lab=dns2}
N 540 240 540 290 {lab=VSS}
N 540 -90 550 -90 {lab=VDD}
N 550 -90 550 -290 {lab=VDD}
N 800 -90 810 -90 {lab=VDD}
N 810 -90 810 -290 {lab=VDD}
N 540 90 550 90 {lab=VSS}
N 540 210 550 210 {lab=VSS}
N 550 90 550 290 {lab=VSS}
N 1060 -120 1060 -290 {lab=VDD}
N 1060 120 1060 290 {lab=VSS}
N 1060 -60 1060 0 {lab=dr2}
N 1060 0 1060 60 {lab=dr2}
N 1060 0 1120 0 {lab=dr2}
N 1020 -90 1020 0 {lab=dn2}
N 1020 0 1020 90 {lab=dn2}
N 980 0 1020 0 {lab=dn2}
N 1060 -90 1070 -90 {lab=VDD}
N 1070 -90 1070 -290 {lab=VDD}
N 1060 90 1070 90 {lab=VSS}
N 1070 90 1070 290 {lab=VSS}
N 1320 -120 1320 -290 {lab=VDD}
N 1580 -120 1580 -290 {lab=VDD}
N 1320 -60 1320 -30 {lab=dn3}
N 1320 -30 1320 0 {lab=dn3}
N 1320 0 1320 60 {lab=dn3}
N 1320 -30 1580 -30 {lab=dn3}
N 1580 -60 1580 -30 {lab=dn3}
N 1320 0 1380 0 {lab=dn3}
N 1320 120 1320 180 {lab=dns3}
N 1320 240 1320 290 {lab=VSS}
N 1320 -90 1330 -90 {lab=VDD}
N 1330 -90 1330 -290 {lab=VDD}
N 1580 -90 1590 -90 {lab=VDD}
N 1590 -90 1590 -290 {lab=VDD}
N 1320 90 1330 90 {lab=VSS}
N 1320 210 1330 210 {lab=VSS}
N 1330 90 1330 290 {lab=VSS}
N 1840 -120 1840 -290 {lab=VDD}
N 2100 -120 2100 -290 {lab=VDD}
N 1840 -60 1840 -30 {lab=dn4}
N 1840 -30 1840 0 {lab=dn4}
N 1840 0 1840 60 {lab=dn4}
N 1840 -30 2100 -30 {lab=dn4}
N 2100 -60 2100 -30 {lab=dn4}
N 1840 0 1900 0 {lab=dn4}
N 1840 120 1840 180 {lab=dns4}
N 1840 240 1840 290 {lab=VSS}
N 1840 -90 1850 -90 {lab=VDD}
N 1850 -90 1850 -290 {lab=VDD}
N 2100 -90 2110 -90 {lab=VDD}
N 2110 -90 2110 -290 {lab=VDD}
N 1840 90 1850 90 {lab=VSS}
N 1840 210 1850 210 {lab=VSS}
N 1850 90 1850 290 {lab=VSS}
N 2360 -120 2360 -290 {lab=VDD}
N 2360 120 2360 290 {lab=VSS}
N 2360 -60 2360 0 {lab=dr4}
N 2360 0 2360 60 {lab=dr4}
N 2360 0 2420 0 {lab=dr4}
N 2320 -90 2320 0 {lab=dn4}
N 2320 0 2320 90 {lab=dn4}
N 2280 0 2320 0 {lab=dn4}
N 2360 -90 2370 -90 {lab=VDD}
N 2370 -90 2370 -290 {lab=VDD}
N 2360 90 2370 90 {lab=VSS}
N 2370 90 2370 290 {lab=VSS}
N -140 -290 2380 -290 {lab=VDD}
N -140 290 2380 290 {lab=VSS}
N 20 740 20 570 {lab=VDD}
N 20 980 20 1150 {lab=VSS}
N 20 800 20 860 {lab=ckm1}
N 20 860 20 920 {lab=ckm1}
N 20 860 80 860 {lab=ckm1}
N -20 770 -20 860 {lab=CLK}
N -20 860 -20 950 {lab=CLK}
N -60 860 -20 860 {lab=CLK}
N 20 770 30 770 {lab=VDD}
N 30 770 30 570 {lab=VDD}
N 20 950 30 950 {lab=VSS}
N 30 950 30 1150 {lab=VSS}
N 280 740 280 570 {lab=VDD}
N 280 980 280 1150 {lab=VSS}
N 280 800 280 860 {lab=ckm2}
N 280 860 280 920 {lab=ckm2}
N 280 860 340 860 {lab=ckm2}
N 240 770 240 860 {lab=CLK}
N 240 860 240 950 {lab=CLK}
N 200 860 240 860 {lab=CLK}
N 280 770 290 770 {lab=VDD}
N 290 770 290 570 {lab=VDD}
N 280 950 290 950 {lab=VSS}
N 290 950 290 1150 {lab=VSS}
N 540 740 540 570 {lab=VDD}
N 540 980 540 1150 {lab=VSS}
N 540 800 540 860 {lab=ckm3}
N 540 860 540 920 {lab=ckm3}
N 540 860 600 860 {lab=ckm3}
N 500 770 500 860 {lab=CLK}
N 500 860 500 950 {lab=CLK}
N 460 860 500 860 {lab=CLK}
N 540 770 550 770 {lab=VDD}
N 550 770 550 570 {lab=VDD}
N 540 950 550 950 {lab=VSS}
N 550 950 550 1150 {lab=VSS}
N 800 740 800 570 {lab=VDD}
N 800 980 800 1150 {lab=VSS}
N 800 800 800 860 {lab=ckm4}
N 800 860 800 920 {lab=ckm4}
N 800 860 860 860 {lab=ckm4}
N 760 770 760 860 {lab=CLK}
N 760 860 760 950 {lab=CLK}
N 720 860 760 860 {lab=CLK}
N 800 770 810 770 {lab=VDD}
N 810 770 810 570 {lab=VDD}
N 800 950 810 950 {lab=VSS}
N 810 950 810 1150 {lab=VSS}
N 1060 740 1060 570 {lab=VDD}
N 1060 980 1060 1150 {lab=VSS}
N 1060 800 1060 860 {lab=cks1}
N 1060 860 1060 920 {lab=cks1}
N 1060 860 1120 860 {lab=cks1}
N 1020 770 1020 860 {lab=CLK}
N 1020 860 1020 950 {lab=CLK}
N 980 860 1020 860 {lab=CLK}
N 1060 770 1070 770 {lab=VDD}
N 1070 770 1070 570 {lab=VDD}
N 1060 950 1070 950 {lab=VSS}
N 1070 950 1070 1150 {lab=VSS}
N 1320 740 1320 570 {lab=VDD}
N 1320 980 1320 1150 {lab=VSS}
N 1320 800 1320 860 {lab=cks2}
N 1320 860 1320 920 {lab=cks2}
N 1320 860 1380 860 {lab=cks2}
N 1280 770 1280 860 {lab=CLK}
N 1280 860 1280 950 {lab=CLK}
N 1240 860 1280 860 {lab=CLK}
N 1320 770 1330 770 {lab=VDD}
N 1330 770 1330 570 {lab=VDD}
N 1320 950 1330 950 {lab=VSS}
N 1330 950 1330 1150 {lab=VSS}
N 1580 740 1580 570 {lab=VDD}
N 1580 980 1580 1150 {lab=VSS}
N 1580 800 1580 860 {lab=cks3}
N 1580 860 1580 920 {lab=cks3}
N 1580 860 1640 860 {lab=cks3}
N 1540 770 1540 860 {lab=CLK}
N 1540 860 1540 950 {lab=CLK}
N 1500 860 1540 860 {lab=CLK}
N 1580 770 1590 770 {lab=VDD}
N 1590 770 1590 570 {lab=VDD}
N 1580 950 1590 950 {lab=VSS}
N 1590 950 1590 1150 {lab=VSS}
N 1840 740 1840 570 {lab=VDD}
N 1840 980 1840 1150 {lab=VSS}
N 1840 800 1840 860 {lab=cks4}
N 1840 860 1840 920 {lab=cks4}
N 1840 860 1900 860 {lab=cks4}
N 1800 770 1800 860 {lab=CLK}
N 1800 860 1800 950 {lab=CLK}
N 1760 860 1800 860 {lab=CLK}
N 1840 770 1850 770 {lab=VDD}
N 1850 770 1850 570 {lab=VDD}
N 1840 950 1850 950 {lab=VSS}
N 1850 950 1850 1150 {lab=VSS}
N -140 570 1860 570 {lab=VDD}
N -140 1150 1860 1150 {lab=VSS}
N 20 1480 20 1430 {lab=VDD}
N 20 1540 20 1600 {lab=pwm1}
N 20 1660 20 1720 {lab=m1}
N 20 1720 20 1780 {lab=m1}
N 20 1720 80 1720 {lab=m1}
N 20 1840 20 1900 {lab=nwm1}
N 20 1960 20 2010 {lab=VSS}
N 20 1510 30 1510 {lab=VDD}
N 20 1630 30 1630 {lab=VDD}
N 30 1630 30 1430 {lab=VDD}
N 20 1810 30 1810 {lab=VSS}
N 20 1930 30 1930 {lab=VSS}
N 30 1810 30 2010 {lab=VSS}
N 280 1480 280 1430 {lab=VDD}
N 280 1540 280 1600 {lab=pwm2}
N 280 1660 280 1720 {lab=m2}
N 280 1720 280 1780 {lab=m2}
N 280 1720 340 1720 {lab=m2}
N 280 1840 280 1900 {lab=nwm2}
N 280 1960 280 2010 {lab=VSS}
N 280 1510 290 1510 {lab=VDD}
N 280 1630 290 1630 {lab=VDD}
N 290 1630 290 1430 {lab=VDD}
N 280 1810 290 1810 {lab=VSS}
N 280 1930 290 1930 {lab=VSS}
N 290 1810 290 2010 {lab=VSS}
N 540 1480 540 1430 {lab=VDD}
N 540 1540 540 1600 {lab=pwm3}
N 540 1660 540 1720 {lab=m3}
N 540 1720 540 1780 {lab=m3}
N 540 1720 600 1720 {lab=m3}
N 540 1840 540 1900 {lab=nwm3}
N 540 1960 540 2010 {lab=VSS}
N 540 1510 550 1510 {lab=VDD}
N 540 1630 550 1630 {lab=VDD}
N 550 1630 550 1430 {lab=VDD}
N 540 1810 550 1810 {lab=VSS}
N 540 1930 550 1930 {lab=VSS}
N 550 1810 550 2010 {lab=VSS}
N 800 1480 800 1430 {lab=VDD}
N 800 1540 800 1600 {lab=pwm4}
N 800 1660 800 1720 {lab=m4}
N 800 1720 800 1780 {lab=m4}
N 800 1720 860 1720 {lab=m4}
N 800 1840 800 1900 {lab=nwm4}
N 800 1960 800 2010 {lab=VSS}
N 800 1510 810 1510 {lab=VDD}
N 800 1630 810 1630 {lab=VDD}
N 810 1630 810 1430 {lab=VDD}
N 800 1810 810 1810 {lab=VSS}
N 800 1930 810 1930 {lab=VSS}
N 810 1810 810 2010 {lab=VSS}
N -140 1430 820 1430 {lab=VDD}
N -140 2010 820 2010 {lab=VSS}
N 1220 1600 1220 1430 {lab=VDD}
N 1220 1840 1220 2010 {lab=VSS}
N 1220 1660 1220 1720 {lab=rm1}
N 1220 1720 1220 1780 {lab=rm1}
N 1220 1720 1280 1720 {lab=rm1}
N 1180 1630 1180 1720 {lab=RESET_B}
N 1180 1720 1180 1810 {lab=RESET_B}
N 1140 1720 1180 1720 {lab=RESET_B}
N 1220 1630 1230 1630 {lab=VDD}
N 1230 1630 1230 1430 {lab=VDD}
N 1220 1810 1230 1810 {lab=VSS}
N 1230 1810 1230 2010 {lab=VSS}
N 1480 1600 1480 1430 {lab=VDD}
N 1480 1840 1480 2010 {lab=VSS}
N 1740 1840 1740 2010 {lab=VSS}
N 1480 1660 1480 1720 {lab=m1}
N 1480 1720 1480 1750 {lab=m1}
N 1480 1750 1480 1780 {lab=m1}
N 1480 1750 1740 1750 {lab=m1}
N 1740 1750 1740 1780 {lab=m1}
N 1480 1720 1540 1720 {lab=m1}
N 1480 1630 1490 1630 {lab=VDD}
N 1490 1630 1490 1430 {lab=VDD}
N 1480 1810 1490 1810 {lab=VSS}
N 1490 1810 1490 2010 {lab=VSS}
N 1740 1810 1750 1810 {lab=VSS}
N 1750 1810 1750 2010 {lab=VSS}
N 2000 1600 2000 1430 {lab=VDD}
N 2000 1840 2000 2010 {lab=VSS}
N 2000 1660 2000 1720 {lab=m2}
N 2000 1720 2000 1780 {lab=m2}
N 2000 1720 2060 1720 {lab=m2}
N 2000 1630 2010 1630 {lab=VDD}
N 2010 1630 2010 1430 {lab=VDD}
N 2000 1810 2010 1810 {lab=VSS}
N 2010 1810 2010 2010 {lab=VSS}
N 2400 1600 2400 1430 {lab=VDD}
N 2400 1840 2400 2010 {lab=VSS}
N 2400 1660 2400 1720 {lab=rm3}
N 2400 1720 2400 1780 {lab=rm3}
N 2400 1720 2460 1720 {lab=rm3}
N 2360 1630 2360 1720 {lab=RESET_B}
N 2360 1720 2360 1810 {lab=RESET_B}
N 2320 1720 2360 1720 {lab=RESET_B}
N 2400 1630 2410 1630 {lab=VDD}
N 2410 1630 2410 1430 {lab=VDD}
N 2400 1810 2410 1810 {lab=VSS}
N 2410 1810 2410 2010 {lab=VSS}
N 2660 1600 2660 1430 {lab=VDD}
N 2660 1840 2660 2010 {lab=VSS}
N 2920 1840 2920 2010 {lab=VSS}
N 2660 1660 2660 1720 {lab=m3}
N 2660 1720 2660 1750 {lab=m3}
N 2660 1750 2660 1780 {lab=m3}
N 2660 1750 2920 1750 {lab=m3}
N 2920 1750 2920 1780 {lab=m3}
N 2660 1720 2720 1720 {lab=m3}
N 2660 1630 2670 1630 {lab=VDD}
N 2670 1630 2670 1430 {lab=VDD}
N 2660 1810 2670 1810 {lab=VSS}
N 2670 1810 2670 2010 {lab=VSS}
N 2920 1810 2930 1810 {lab=VSS}
N 2930 1810 2930 2010 {lab=VSS}
N 3180 1600 3180 1430 {lab=VDD}
N 3180 1840 3180 2010 {lab=VSS}
N 3180 1660 3180 1720 {lab=m4}
N 3180 1720 3180 1780 {lab=m4}
N 3180 1720 3240 1720 {lab=m4}
N 3180 1630 3190 1630 {lab=VDD}
N 3190 1630 3190 1430 {lab=VDD}
N 3180 1810 3190 1810 {lab=VSS}
N 3190 1810 3190 2010 {lab=VSS}
N 1060 1430 3200 1430 {lab=VDD}
N 1060 2010 3200 2010 {lab=VSS}
N 20 2460 20 2290 {lab=VDD}
N 20 2700 20 2870 {lab=VSS}
N 20 2520 20 2580 {lab=sr1}
N 20 2580 20 2640 {lab=sr1}
N 20 2580 80 2580 {lab=sr1}
N -20 2490 -20 2580 {lab=m4}
N -20 2580 -20 2670 {lab=m4}
N -60 2580 -20 2580 {lab=m4}
N 20 2490 30 2490 {lab=VDD}
N 30 2490 30 2290 {lab=VDD}
N 20 2670 30 2670 {lab=VSS}
N 30 2670 30 2870 {lab=VSS}
N 280 2460 280 2290 {lab=VDD}
N 280 2700 280 2870 {lab=VSS}
N 280 2520 280 2580 {lab=sr3}
N 280 2580 280 2640 {lab=sr3}
N 280 2580 340 2580 {lab=sr3}
N 240 2490 240 2580 {lab=m4}
N 240 2580 240 2670 {lab=m4}
N 200 2580 240 2580 {lab=m4}
N 280 2490 290 2490 {lab=VDD}
N 290 2490 290 2290 {lab=VDD}
N 280 2670 290 2670 {lab=VSS}
N 290 2670 290 2870 {lab=VSS}
N 540 2340 540 2290 {lab=VDD}
N 540 2400 540 2460 {lab=pws1}
N 540 2520 540 2580 {lab=s1}
N 540 2580 540 2640 {lab=s1}
N 540 2580 600 2580 {lab=s1}
N 540 2700 540 2760 {lab=nws1}
N 540 2820 540 2870 {lab=VSS}
N 540 2370 550 2370 {lab=VDD}
N 540 2490 550 2490 {lab=VDD}
N 550 2490 550 2290 {lab=VDD}
N 540 2670 550 2670 {lab=VSS}
N 540 2790 550 2790 {lab=VSS}
N 550 2670 550 2870 {lab=VSS}
N 800 2340 800 2290 {lab=VDD}
N 800 2400 800 2460 {lab=pws2}
N 800 2520 800 2580 {lab=s2}
N 800 2580 800 2640 {lab=s2}
N 800 2580 860 2580 {lab=s2}
N 800 2700 800 2760 {lab=nws2}
N 800 2820 800 2870 {lab=VSS}
N 800 2370 810 2370 {lab=VDD}
N 800 2490 810 2490 {lab=VDD}
N 810 2490 810 2290 {lab=VDD}
N 800 2670 810 2670 {lab=VSS}
N 800 2790 810 2790 {lab=VSS}
N 810 2670 810 2870 {lab=VSS}
N 1060 2340 1060 2290 {lab=VDD}
N 1060 2400 1060 2460 {lab=pws3}
N 1060 2520 1060 2580 {lab=s3}
N 1060 2580 1060 2640 {lab=s3}
N 1060 2580 1120 2580 {lab=s3}
N 1060 2700 1060 2760 {lab=nws3}
N 1060 2820 1060 2870 {lab=VSS}
N 1060 2370 1070 2370 {lab=VDD}
N 1060 2490 1070 2490 {lab=VDD}
N 1070 2490 1070 2290 {lab=VDD}
N 1060 2670 1070 2670 {lab=VSS}
N 1060 2790 1070 2790 {lab=VSS}
N 1070 2670 1070 2870 {lab=VSS}
N 1320 2340 1320 2290 {lab=VDD}
N 1320 2400 1320 2460 {lab=pws4}
N 1320 2520 1320 2580 {lab=s4}
N 1320 2580 1320 2640 {lab=s4}
N 1320 2580 1380 2580 {lab=s4}
N 1320 2700 1320 2760 {lab=nws4}
N 1320 2820 1320 2870 {lab=VSS}
N 1320 2370 1330 2370 {lab=VDD}
N 1320 2490 1330 2490 {lab=VDD}
N 1330 2490 1330 2290 {lab=VDD}
N 1320 2670 1330 2670 {lab=VSS}
N 1320 2790 1330 2790 {lab=VSS}
N 1330 2670 1330 2870 {lab=VSS}
N -140 2290 1340 2290 {lab=VDD}
N -140 2870 1340 2870 {lab=VSS}
N 1740 2460 1740 2290 {lab=VDD}
N 1740 2700 1740 2870 {lab=VSS}
N 1740 2520 1740 2580 {lab=s1}
N 1740 2580 1740 2640 {lab=s1}
N 1740 2580 1800 2580 {lab=s1}
N 1740 2490 1750 2490 {lab=VDD}
N 1750 2490 1750 2290 {lab=VDD}
N 1740 2670 1750 2670 {lab=VSS}
N 1750 2670 1750 2870 {lab=VSS}
N 2140 2460 2140 2290 {lab=VDD}
N 2140 2700 2140 2870 {lab=VSS}
N 2140 2520 2140 2580 {lab=rs2}
N 2140 2580 2140 2640 {lab=rs2}
N 2140 2580 2200 2580 {lab=rs2}
N 2100 2490 2100 2580 {lab=RESET_B}
N 2100 2580 2100 2670 {lab=RESET_B}
N 2060 2580 2100 2580 {lab=RESET_B}
N 2140 2490 2150 2490 {lab=VDD}
N 2150 2490 2150 2290 {lab=VDD}
N 2140 2670 2150 2670 {lab=VSS}
N 2150 2670 2150 2870 {lab=VSS}
N 2400 2460 2400 2290 {lab=VDD}
N 2400 2700 2400 2870 {lab=VSS}
N 2660 2700 2660 2870 {lab=VSS}
N 2400 2520 2400 2580 {lab=s2}
N 2400 2580 2400 2610 {lab=s2}
N 2400 2610 2400 2640 {lab=s2}
N 2400 2610 2660 2610 {lab=s2}
N 2660 2610 2660 2640 {lab=s2}
N 2400 2580 2460 2580 {lab=s2}
N 2400 2490 2410 2490 {lab=VDD}
N 2410 2490 2410 2290 {lab=VDD}
N 2400 2670 2410 2670 {lab=VSS}
N 2410 2670 2410 2870 {lab=VSS}
N 2660 2670 2670 2670 {lab=VSS}
N 2670 2670 2670 2870 {lab=VSS}
N 2920 2460 2920 2290 {lab=VDD}
N 2920 2700 2920 2870 {lab=VSS}
N 2920 2520 2920 2580 {lab=s3}
N 2920 2580 2920 2640 {lab=s3}
N 2920 2580 2980 2580 {lab=s3}
N 2920 2490 2930 2490 {lab=VDD}
N 2930 2490 2930 2290 {lab=VDD}
N 2920 2670 2930 2670 {lab=VSS}
N 2930 2670 2930 2870 {lab=VSS}
N 3320 2460 3320 2290 {lab=VDD}
N 3320 2700 3320 2870 {lab=VSS}
N 3320 2520 3320 2580 {lab=rs4}
N 3320 2580 3320 2640 {lab=rs4}
N 3320 2580 3380 2580 {lab=rs4}
N 3280 2490 3280 2580 {lab=RESET_B}
N 3280 2580 3280 2670 {lab=RESET_B}
N 3240 2580 3280 2580 {lab=RESET_B}
N 3320 2490 3330 2490 {lab=VDD}
N 3330 2490 3330 2290 {lab=VDD}
N 3320 2670 3330 2670 {lab=VSS}
N 3330 2670 3330 2870 {lab=VSS}
N 3580 2460 3580 2290 {lab=VDD}
N 3580 2700 3580 2870 {lab=VSS}
N 3840 2700 3840 2870 {lab=VSS}
N 3580 2520 3580 2580 {lab=s4}
N 3580 2580 3580 2610 {lab=s4}
N 3580 2610 3580 2640 {lab=s4}
N 3580 2610 3840 2610 {lab=s4}
N 3840 2610 3840 2640 {lab=s4}
N 3580 2580 3640 2580 {lab=s4}
N 3580 2490 3590 2490 {lab=VDD}
N 3590 2490 3590 2290 {lab=VDD}
N 3580 2670 3590 2670 {lab=VSS}
N 3590 2670 3590 2870 {lab=VSS}
N 3840 2670 3850 2670 {lab=VSS}
N 3850 2670 3850 2870 {lab=VSS}
N 1580 2290 3860 2290 {lab=VDD}
N 1580 2870 3860 2870 {lab=VSS}
N 4260 2460 4260 2290 {lab=VDD}
N 4260 2700 4260 2870 {lab=VSS}
N 4260 2520 4260 2580 {lab=Q}
N 4260 2580 4260 2640 {lab=Q}
N 4260 2580 4320 2580 {lab=Q}
N 4220 2490 4220 2580 {lab=s1}
N 4220 2580 4220 2670 {lab=s1}
N 4180 2580 4220 2580 {lab=s1}
N 4260 2490 4270 2490 {lab=VDD}
N 4270 2490 4270 2290 {lab=VDD}
N 4260 2670 4270 2670 {lab=VSS}
N 4270 2670 4270 2870 {lab=VSS}
N 4520 2460 4520 2290 {lab=VDD}
N 4520 2700 4520 2870 {lab=VSS}
N 4520 2520 4520 2580 {lab=Q_N}
N 4520 2580 4520 2640 {lab=Q_N}
N 4520 2580 4580 2580 {lab=Q_N}
N 4480 2490 4480 2580 {lab=s4}
N 4480 2580 4480 2670 {lab=s4}
N 4440 2580 4480 2580 {lab=s4}
N 4520 2490 4530 2490 {lab=VDD}
N 4530 2490 4530 2290 {lab=VDD}
N 4520 2670 4530 2670 {lab=VSS}
N 4530 2670 4530 2870 {lab=VSS}
N 4100 2290 4540 2290 {lab=VDD}
N 4100 2870 4540 2870 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -90 0 0 {name=MPD1A
l="tcleval([timecell_size MPD1A l])"
w="tcleval([timecell_size MPD1A w])"
ng="tcleval([timecell_size MPD1A ng])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -90 0 0 {name=MPD1B
l="tcleval([timecell_size MPD1B l])"
w="tcleval([timecell_size MPD1B w])"
ng="tcleval([timecell_size MPD1B ng])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 90 0 0 {name=MND1A
l="tcleval([timecell_size MND1A l])"
w="tcleval([timecell_size MND1A w])"
ng="tcleval([timecell_size MND1A ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 210 0 0 {name=MND1B
l="tcleval([timecell_size MND1B l])"
w="tcleval([timecell_size MND1B w])"
ng="tcleval([timecell_size MND1B ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -90 0 0 {name=MPD2A
l="tcleval([timecell_size MPD2A l])"
w="tcleval([timecell_size MPD2A w])"
ng="tcleval([timecell_size MPD2A ng])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -90 0 0 {name=MPD2B
l="tcleval([timecell_size MPD2B l])"
w="tcleval([timecell_size MPD2B w])"
ng="tcleval([timecell_size MPD2B ng])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 90 0 0 {name=MND2A
l="tcleval([timecell_size MND2A l])"
w="tcleval([timecell_size MND2A w])"
ng="tcleval([timecell_size MND2A ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 210 0 0 {name=MND2B
l="tcleval([timecell_size MND2B l])"
w="tcleval([timecell_size MND2B w])"
ng="tcleval([timecell_size MND2B ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -90 0 0 {name=MPDR2
l="tcleval([timecell_size MPDR2 l])"
w="tcleval([timecell_size MPDR2 w])"
ng="tcleval([timecell_size MPDR2 ng])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 90 0 0 {name=MNDR2
l="tcleval([timecell_size MNDR2 l])"
w="tcleval([timecell_size MNDR2 w])"
ng="tcleval([timecell_size MNDR2 ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -90 0 0 {name=MPD3A
l="tcleval([timecell_size MPD3A l])"
w="tcleval([timecell_size MPD3A w])"
ng="tcleval([timecell_size MPD3A ng])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -90 0 0 {name=MPD3B
l="tcleval([timecell_size MPD3B l])"
w="tcleval([timecell_size MPD3B w])"
ng="tcleval([timecell_size MPD3B ng])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 90 0 0 {name=MND3A
l="tcleval([timecell_size MND3A l])"
w="tcleval([timecell_size MND3A w])"
ng="tcleval([timecell_size MND3A ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 210 0 0 {name=MND3B
l="tcleval([timecell_size MND3B l])"
w="tcleval([timecell_size MND3B w])"
ng="tcleval([timecell_size MND3B ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 -90 0 0 {name=MPD4A
l="tcleval([timecell_size MPD4A l])"
w="tcleval([timecell_size MPD4A w])"
ng="tcleval([timecell_size MPD4A ng])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -90 0 0 {name=MPD4B
l="tcleval([timecell_size MPD4B l])"
w="tcleval([timecell_size MPD4B w])"
ng="tcleval([timecell_size MPD4B ng])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 90 0 0 {name=MND4A
l="tcleval([timecell_size MND4A l])"
w="tcleval([timecell_size MND4A w])"
ng="tcleval([timecell_size MND4A ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 210 0 0 {name=MND4B
l="tcleval([timecell_size MND4B l])"
w="tcleval([timecell_size MND4B w])"
ng="tcleval([timecell_size MND4B ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 -90 0 0 {name=MPDR4
l="tcleval([timecell_size MPDR4 l])"
w="tcleval([timecell_size MPDR4 w])"
ng="tcleval([timecell_size MPDR4 ng])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 90 0 0 {name=MNDR4
l="tcleval([timecell_size MNDR4 l])"
w="tcleval([timecell_size MNDR4 w])"
ng="tcleval([timecell_size MNDR4 ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 770 0 0 {name=MPCM1
l="tcleval([timecell_size MPCM1 l])"
w="tcleval([timecell_size MPCM1 w])"
ng="tcleval([timecell_size MPCM1 ng])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 950 0 0 {name=MNCM1
l="tcleval([timecell_size MNCM1 l])"
w="tcleval([timecell_size MNCM1 w])"
ng="tcleval([timecell_size MNCM1 ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 770 0 0 {name=MPCM2
l="tcleval([timecell_size MPCM2 l])"
w="tcleval([timecell_size MPCM2 w])"
ng="tcleval([timecell_size MPCM2 ng])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 950 0 0 {name=MNCM2
l="tcleval([timecell_size MNCM2 l])"
w="tcleval([timecell_size MNCM2 w])"
ng="tcleval([timecell_size MNCM2 ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 770 0 0 {name=MPCM3
l="tcleval([timecell_size MPCM3 l])"
w="tcleval([timecell_size MPCM3 w])"
ng="tcleval([timecell_size MPCM3 ng])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 950 0 0 {name=MNCM3
l="tcleval([timecell_size MNCM3 l])"
w="tcleval([timecell_size MNCM3 w])"
ng="tcleval([timecell_size MNCM3 ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 770 0 0 {name=MPCM4
l="tcleval([timecell_size MPCM4 l])"
w="tcleval([timecell_size MPCM4 w])"
ng="tcleval([timecell_size MPCM4 ng])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 950 0 0 {name=MNCM4
l="tcleval([timecell_size MNCM4 l])"
w="tcleval([timecell_size MNCM4 w])"
ng="tcleval([timecell_size MNCM4 ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 770 0 0 {name=MPCS1
l="tcleval([timecell_size MPCS1 l])"
w="tcleval([timecell_size MPCS1 w])"
ng="tcleval([timecell_size MPCS1 ng])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 950 0 0 {name=MNCS1
l="tcleval([timecell_size MNCS1 l])"
w="tcleval([timecell_size MNCS1 w])"
ng="tcleval([timecell_size MNCS1 ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 770 0 0 {name=MPCS2
l="tcleval([timecell_size MPCS2 l])"
w="tcleval([timecell_size MPCS2 w])"
ng="tcleval([timecell_size MPCS2 ng])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 950 0 0 {name=MNCS2
l="tcleval([timecell_size MNCS2 l])"
w="tcleval([timecell_size MNCS2 w])"
ng="tcleval([timecell_size MNCS2 ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 770 0 0 {name=MPCS3
l="tcleval([timecell_size MPCS3 l])"
w="tcleval([timecell_size MPCS3 w])"
ng="tcleval([timecell_size MPCS3 ng])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 950 0 0 {name=MNCS3
l="tcleval([timecell_size MNCS3 l])"
w="tcleval([timecell_size MNCS3 w])"
ng="tcleval([timecell_size MNCS3 ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 770 0 0 {name=MPCS4
l="tcleval([timecell_size MPCS4 l])"
w="tcleval([timecell_size MPCS4 w])"
ng="tcleval([timecell_size MPCS4 ng])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 950 0 0 {name=MNCS4
l="tcleval([timecell_size MNCS4 l])"
w="tcleval([timecell_size MNCS4 w])"
ng="tcleval([timecell_size MNCS4 ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1510 0 0 {name=MPWM1B
l="tcleval([timecell_size MPWM1B l])"
w="tcleval([timecell_size MPWM1B w])"
ng="tcleval([timecell_size MPWM1B ng])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1630 0 0 {name=MPWM1A
l="tcleval([timecell_size MPWM1A l])"
w="tcleval([timecell_size MPWM1A w])"
ng="tcleval([timecell_size MPWM1A ng])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1810 0 0 {name=MNWM1A
l="tcleval([timecell_size MNWM1A l])"
w="tcleval([timecell_size MNWM1A w])"
ng="tcleval([timecell_size MNWM1A ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1930 0 0 {name=MNWM1B
l="tcleval([timecell_size MNWM1B l])"
w="tcleval([timecell_size MNWM1B w])"
ng="tcleval([timecell_size MNWM1B ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1510 0 0 {name=MPWM2B
l="tcleval([timecell_size MPWM2B l])"
w="tcleval([timecell_size MPWM2B w])"
ng="tcleval([timecell_size MPWM2B ng])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1630 0 0 {name=MPWM2A
l="tcleval([timecell_size MPWM2A l])"
w="tcleval([timecell_size MPWM2A w])"
ng="tcleval([timecell_size MPWM2A ng])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1810 0 0 {name=MNWM2A
l="tcleval([timecell_size MNWM2A l])"
w="tcleval([timecell_size MNWM2A w])"
ng="tcleval([timecell_size MNWM2A ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1930 0 0 {name=MNWM2B
l="tcleval([timecell_size MNWM2B l])"
w="tcleval([timecell_size MNWM2B w])"
ng="tcleval([timecell_size MNWM2B ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1510 0 0 {name=MPWM3B
l="tcleval([timecell_size MPWM3B l])"
w="tcleval([timecell_size MPWM3B w])"
ng="tcleval([timecell_size MPWM3B ng])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1630 0 0 {name=MPWM3A
l="tcleval([timecell_size MPWM3A l])"
w="tcleval([timecell_size MPWM3A w])"
ng="tcleval([timecell_size MPWM3A ng])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1810 0 0 {name=MNWM3A
l="tcleval([timecell_size MNWM3A l])"
w="tcleval([timecell_size MNWM3A w])"
ng="tcleval([timecell_size MNWM3A ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1930 0 0 {name=MNWM3B
l="tcleval([timecell_size MNWM3B l])"
w="tcleval([timecell_size MNWM3B w])"
ng="tcleval([timecell_size MNWM3B ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1510 0 0 {name=MPWM4B
l="tcleval([timecell_size MPWM4B l])"
w="tcleval([timecell_size MPWM4B w])"
ng="tcleval([timecell_size MPWM4B ng])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1630 0 0 {name=MPWM4A
l="tcleval([timecell_size MPWM4A l])"
w="tcleval([timecell_size MPWM4A w])"
ng="tcleval([timecell_size MPWM4A ng])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1810 0 0 {name=MNWM4A
l="tcleval([timecell_size MNWM4A l])"
w="tcleval([timecell_size MNWM4A w])"
ng="tcleval([timecell_size MNWM4A ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1930 0 0 {name=MNWM4B
l="tcleval([timecell_size MNWM4B l])"
w="tcleval([timecell_size MNWM4B w])"
ng="tcleval([timecell_size MNWM4B ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1630 0 0 {name=MPIM1
l="tcleval([timecell_size MPIM1 l])"
w="tcleval([timecell_size MPIM1 w])"
ng="tcleval([timecell_size MPIM1 ng])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1810 0 0 {name=MNIM1
l="tcleval([timecell_size MNIM1 l])"
w="tcleval([timecell_size MNIM1 w])"
ng="tcleval([timecell_size MNIM1 ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1630 0 0 {name=MPM1
l="tcleval([timecell_size MPM1 l])"
w="tcleval([timecell_size MPM1 w])"
ng="tcleval([timecell_size MPM1 ng])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1810 0 0 {name=MNM1
l="tcleval([timecell_size MNM1 l])"
w="tcleval([timecell_size MNM1 w])"
ng="tcleval([timecell_size MNM1 ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 1810 0 0 {name=MNRM1
l="tcleval([timecell_size MNRM1 l])"
w="tcleval([timecell_size MNRM1 w])"
ng="tcleval([timecell_size MNRM1 ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 1630 0 0 {name=MPM2
l="tcleval([timecell_size MPM2 l])"
w="tcleval([timecell_size MPM2 w])"
ng="tcleval([timecell_size MPM2 ng])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 1810 0 0 {name=MNM2
l="tcleval([timecell_size MNM2 l])"
w="tcleval([timecell_size MNM2 w])"
ng="tcleval([timecell_size MNM2 ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 1630 0 0 {name=MPIM3
l="tcleval([timecell_size MPIM3 l])"
w="tcleval([timecell_size MPIM3 w])"
ng="tcleval([timecell_size MPIM3 ng])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 1810 0 0 {name=MNIM3
l="tcleval([timecell_size MNIM3 l])"
w="tcleval([timecell_size MNIM3 w])"
ng="tcleval([timecell_size MNIM3 ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 1630 0 0 {name=MPM3
l="tcleval([timecell_size MPM3 l])"
w="tcleval([timecell_size MPM3 w])"
ng="tcleval([timecell_size MPM3 ng])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 1810 0 0 {name=MNM3
l="tcleval([timecell_size MNM3 l])"
w="tcleval([timecell_size MNM3 w])"
ng="tcleval([timecell_size MNM3 ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 1810 0 0 {name=MNRM3
l="tcleval([timecell_size MNRM3 l])"
w="tcleval([timecell_size MNRM3 w])"
ng="tcleval([timecell_size MNRM3 ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 3160 1630 0 0 {name=MPM4
l="tcleval([timecell_size MPM4 l])"
w="tcleval([timecell_size MPM4 w])"
ng="tcleval([timecell_size MPM4 ng])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3160 1810 0 0 {name=MNM4
l="tcleval([timecell_size MNM4 l])"
w="tcleval([timecell_size MNM4 w])"
ng="tcleval([timecell_size MNM4 ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2490 0 0 {name=MPSR1
l="tcleval([timecell_size MPSR1 l])"
w="tcleval([timecell_size MPSR1 w])"
ng="tcleval([timecell_size MPSR1 ng])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2670 0 0 {name=MNSR1
l="tcleval([timecell_size MNSR1 l])"
w="tcleval([timecell_size MNSR1 w])"
ng="tcleval([timecell_size MNSR1 ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2490 0 0 {name=MPSR3
l="tcleval([timecell_size MPSR3 l])"
w="tcleval([timecell_size MPSR3 w])"
ng="tcleval([timecell_size MPSR3 ng])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2670 0 0 {name=MNSR3
l="tcleval([timecell_size MNSR3 l])"
w="tcleval([timecell_size MNSR3 w])"
ng="tcleval([timecell_size MNSR3 ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2370 0 0 {name=MPWS1B
l="tcleval([timecell_size MPWS1B l])"
w="tcleval([timecell_size MPWS1B w])"
ng="tcleval([timecell_size MPWS1B ng])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2490 0 0 {name=MPWS1A
l="tcleval([timecell_size MPWS1A l])"
w="tcleval([timecell_size MPWS1A w])"
ng="tcleval([timecell_size MPWS1A ng])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2670 0 0 {name=MNWS1A
l="tcleval([timecell_size MNWS1A l])"
w="tcleval([timecell_size MNWS1A w])"
ng="tcleval([timecell_size MNWS1A ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2790 0 0 {name=MNWS1B
l="tcleval([timecell_size MNWS1B l])"
w="tcleval([timecell_size MNWS1B w])"
ng="tcleval([timecell_size MNWS1B ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2370 0 0 {name=MPWS2B
l="tcleval([timecell_size MPWS2B l])"
w="tcleval([timecell_size MPWS2B w])"
ng="tcleval([timecell_size MPWS2B ng])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2490 0 0 {name=MPWS2A
l="tcleval([timecell_size MPWS2A l])"
w="tcleval([timecell_size MPWS2A w])"
ng="tcleval([timecell_size MPWS2A ng])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2670 0 0 {name=MNWS2A
l="tcleval([timecell_size MNWS2A l])"
w="tcleval([timecell_size MNWS2A w])"
ng="tcleval([timecell_size MNWS2A ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2790 0 0 {name=MNWS2B
l="tcleval([timecell_size MNWS2B l])"
w="tcleval([timecell_size MNWS2B w])"
ng="tcleval([timecell_size MNWS2B ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2370 0 0 {name=MPWS3B
l="tcleval([timecell_size MPWS3B l])"
w="tcleval([timecell_size MPWS3B w])"
ng="tcleval([timecell_size MPWS3B ng])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2490 0 0 {name=MPWS3A
l="tcleval([timecell_size MPWS3A l])"
w="tcleval([timecell_size MPWS3A w])"
ng="tcleval([timecell_size MPWS3A ng])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2670 0 0 {name=MNWS3A
l="tcleval([timecell_size MNWS3A l])"
w="tcleval([timecell_size MNWS3A w])"
ng="tcleval([timecell_size MNWS3A ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2790 0 0 {name=MNWS3B
l="tcleval([timecell_size MNWS3B l])"
w="tcleval([timecell_size MNWS3B w])"
ng="tcleval([timecell_size MNWS3B ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2370 0 0 {name=MPWS4B
l="tcleval([timecell_size MPWS4B l])"
w="tcleval([timecell_size MPWS4B w])"
ng="tcleval([timecell_size MPWS4B ng])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2490 0 0 {name=MPWS4A
l="tcleval([timecell_size MPWS4A l])"
w="tcleval([timecell_size MPWS4A w])"
ng="tcleval([timecell_size MPWS4A ng])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2670 0 0 {name=MNWS4A
l="tcleval([timecell_size MNWS4A l])"
w="tcleval([timecell_size MNWS4A w])"
ng="tcleval([timecell_size MNWS4A ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2790 0 0 {name=MNWS4B
l="tcleval([timecell_size MNWS4B l])"
w="tcleval([timecell_size MNWS4B w])"
ng="tcleval([timecell_size MNWS4B ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 2490 0 0 {name=MPS1
l="tcleval([timecell_size MPS1 l])"
w="tcleval([timecell_size MPS1 w])"
ng="tcleval([timecell_size MPS1 ng])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 2670 0 0 {name=MNS1
l="tcleval([timecell_size MNS1 l])"
w="tcleval([timecell_size MNS1 w])"
ng="tcleval([timecell_size MNS1 ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 2490 0 0 {name=MPIS2
l="tcleval([timecell_size MPIS2 l])"
w="tcleval([timecell_size MPIS2 w])"
ng="tcleval([timecell_size MPIS2 ng])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 2670 0 0 {name=MNIS2
l="tcleval([timecell_size MNIS2 l])"
w="tcleval([timecell_size MNIS2 w])"
ng="tcleval([timecell_size MNIS2 ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 2490 0 0 {name=MPS2
l="tcleval([timecell_size MPS2 l])"
w="tcleval([timecell_size MPS2 w])"
ng="tcleval([timecell_size MPS2 ng])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 2670 0 0 {name=MNS2
l="tcleval([timecell_size MNS2 l])"
w="tcleval([timecell_size MNS2 w])"
ng="tcleval([timecell_size MNS2 ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 2670 0 0 {name=MNRS2
l="tcleval([timecell_size MNRS2 l])"
w="tcleval([timecell_size MNRS2 w])"
ng="tcleval([timecell_size MNRS2 ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 2490 0 0 {name=MPS3
l="tcleval([timecell_size MPS3 l])"
w="tcleval([timecell_size MPS3 w])"
ng="tcleval([timecell_size MPS3 ng])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 2670 0 0 {name=MNS3
l="tcleval([timecell_size MNS3 l])"
w="tcleval([timecell_size MNS3 w])"
ng="tcleval([timecell_size MNS3 ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 2490 0 0 {name=MPIS4
l="tcleval([timecell_size MPIS4 l])"
w="tcleval([timecell_size MPIS4 w])"
ng="tcleval([timecell_size MPIS4 ng])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 2670 0 0 {name=MNIS4
l="tcleval([timecell_size MNIS4 l])"
w="tcleval([timecell_size MNIS4 w])"
ng="tcleval([timecell_size MNIS4 ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 3560 2490 0 0 {name=MPS4
l="tcleval([timecell_size MPS4 l])"
w="tcleval([timecell_size MPS4 w])"
ng="tcleval([timecell_size MPS4 ng])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3560 2670 0 0 {name=MNS4
l="tcleval([timecell_size MNS4 l])"
w="tcleval([timecell_size MNS4 w])"
ng="tcleval([timecell_size MNS4 ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3820 2670 0 0 {name=MNRS4
l="tcleval([timecell_size MNRS4 l])"
w="tcleval([timecell_size MNRS4 w])"
ng="tcleval([timecell_size MNRS4 ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 4240 2490 0 0 {name=MPQ
l="tcleval([timecell_size MPQ l])"
w="tcleval([timecell_size MPQ w])"
ng="tcleval([timecell_size MPQ ng])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 4240 2670 0 0 {name=MNQ
l="tcleval([timecell_size MNQ l])"
w="tcleval([timecell_size MNQ w])"
ng="tcleval([timecell_size MNQ ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 2490 0 0 {name=MPQN
l="tcleval([timecell_size MPQN l])"
w="tcleval([timecell_size MPQN w])"
ng="tcleval([timecell_size MPQN ng])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 2670 0 0 {name=MNQN
l="tcleval([timecell_size MNQN l])"
w="tcleval([timecell_size MNQN w])"
ng="tcleval([timecell_size MNQN ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 80 0 0 1 {name=l1 sig_type=std_logic lab=dn1}
C {lab_pin.sym} 20 150 0 0 {name=l2 sig_type=std_logic lab=dns1}
C {lab_pin.sym} -20 -90 0 0 {name=l3 sig_type=std_logic lab=D}
C {lab_pin.sym} 240 -90 0 0 {name=l4 sig_type=std_logic lab=RESET_B}
C {lab_pin.sym} -20 90 0 0 {name=l5 sig_type=std_logic lab=D}
C {lab_pin.sym} -20 210 0 0 {name=l6 sig_type=std_logic lab=RESET_B}
C {lab_pin.sym} 600 0 0 1 {name=l7 sig_type=std_logic lab=dn2}
C {lab_pin.sym} 540 150 0 0 {name=l8 sig_type=std_logic lab=dns2}
C {lab_pin.sym} 500 -90 0 0 {name=l9 sig_type=std_logic lab=D}
C {lab_pin.sym} 760 -90 0 0 {name=l10 sig_type=std_logic lab=RESET_B}
C {lab_pin.sym} 500 90 0 0 {name=l11 sig_type=std_logic lab=D}
C {lab_pin.sym} 500 210 0 0 {name=l12 sig_type=std_logic lab=RESET_B}
C {lab_pin.sym} 1120 0 0 1 {name=l13 sig_type=std_logic lab=dr2}
C {lab_pin.sym} 980 0 0 0 {name=l14 sig_type=std_logic lab=dn2}
C {lab_pin.sym} 1380 0 0 1 {name=l15 sig_type=std_logic lab=dn3}
C {lab_pin.sym} 1320 150 0 0 {name=l16 sig_type=std_logic lab=dns3}
C {lab_pin.sym} 1280 -90 0 0 {name=l17 sig_type=std_logic lab=D}
C {lab_pin.sym} 1540 -90 0 0 {name=l18 sig_type=std_logic lab=RESET_B}
C {lab_pin.sym} 1280 90 0 0 {name=l19 sig_type=std_logic lab=D}
C {lab_pin.sym} 1280 210 0 0 {name=l20 sig_type=std_logic lab=RESET_B}
C {lab_pin.sym} 1900 0 0 1 {name=l21 sig_type=std_logic lab=dn4}
C {lab_pin.sym} 1840 150 0 0 {name=l22 sig_type=std_logic lab=dns4}
C {lab_pin.sym} 1800 -90 0 0 {name=l23 sig_type=std_logic lab=D}
C {lab_pin.sym} 2060 -90 0 0 {name=l24 sig_type=std_logic lab=RESET_B}
C {lab_pin.sym} 1800 90 0 0 {name=l25 sig_type=std_logic lab=D}
C {lab_pin.sym} 1800 210 0 0 {name=l26 sig_type=std_logic lab=RESET_B}
C {lab_pin.sym} 2420 0 0 1 {name=l27 sig_type=std_logic lab=dr4}
C {lab_pin.sym} 2280 0 0 0 {name=l28 sig_type=std_logic lab=dn4}
C {lab_pin.sym} -140 -290 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -140 290 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 860 0 1 {name=l31 sig_type=std_logic lab=ckm1}
C {lab_pin.sym} -60 860 0 0 {name=l32 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 340 860 0 1 {name=l33 sig_type=std_logic lab=ckm2}
C {lab_pin.sym} 200 860 0 0 {name=l34 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 600 860 0 1 {name=l35 sig_type=std_logic lab=ckm3}
C {lab_pin.sym} 460 860 0 0 {name=l36 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 860 860 0 1 {name=l37 sig_type=std_logic lab=ckm4}
C {lab_pin.sym} 720 860 0 0 {name=l38 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1120 860 0 1 {name=l39 sig_type=std_logic lab=cks1}
C {lab_pin.sym} 980 860 0 0 {name=l40 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1380 860 0 1 {name=l41 sig_type=std_logic lab=cks2}
C {lab_pin.sym} 1240 860 0 0 {name=l42 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1640 860 0 1 {name=l43 sig_type=std_logic lab=cks3}
C {lab_pin.sym} 1500 860 0 0 {name=l44 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1900 860 0 1 {name=l45 sig_type=std_logic lab=cks4}
C {lab_pin.sym} 1760 860 0 0 {name=l46 sig_type=std_logic lab=CLK}
C {lab_pin.sym} -140 570 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -140 1150 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1570 0 0 {name=l49 sig_type=std_logic lab=pwm1}
C {lab_pin.sym} 80 1720 0 1 {name=l50 sig_type=std_logic lab=m1}
C {lab_pin.sym} 20 1870 0 0 {name=l51 sig_type=std_logic lab=nwm1}
C {lab_pin.sym} -20 1510 0 0 {name=l52 sig_type=std_logic lab=dn1}
C {lab_pin.sym} -20 1630 0 0 {name=l53 sig_type=std_logic lab=CLK}
C {lab_pin.sym} -20 1810 0 0 {name=l54 sig_type=std_logic lab=ckm1}
C {lab_pin.sym} -20 1930 0 0 {name=l55 sig_type=std_logic lab=dn1}
C {lab_pin.sym} 280 1570 0 0 {name=l56 sig_type=std_logic lab=pwm2}
C {lab_pin.sym} 340 1720 0 1 {name=l57 sig_type=std_logic lab=m2}
C {lab_pin.sym} 280 1870 0 0 {name=l58 sig_type=std_logic lab=nwm2}
C {lab_pin.sym} 240 1510 0 0 {name=l59 sig_type=std_logic lab=dr2}
C {lab_pin.sym} 240 1630 0 0 {name=l60 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 240 1810 0 0 {name=l61 sig_type=std_logic lab=ckm2}
C {lab_pin.sym} 240 1930 0 0 {name=l62 sig_type=std_logic lab=dr2}
C {lab_pin.sym} 540 1570 0 0 {name=l63 sig_type=std_logic lab=pwm3}
C {lab_pin.sym} 600 1720 0 1 {name=l64 sig_type=std_logic lab=m3}
C {lab_pin.sym} 540 1870 0 0 {name=l65 sig_type=std_logic lab=nwm3}
C {lab_pin.sym} 500 1510 0 0 {name=l66 sig_type=std_logic lab=dn3}
C {lab_pin.sym} 500 1630 0 0 {name=l67 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 500 1810 0 0 {name=l68 sig_type=std_logic lab=ckm3}
C {lab_pin.sym} 500 1930 0 0 {name=l69 sig_type=std_logic lab=dn3}
C {lab_pin.sym} 800 1570 0 0 {name=l70 sig_type=std_logic lab=pwm4}
C {lab_pin.sym} 860 1720 0 1 {name=l71 sig_type=std_logic lab=m4}
C {lab_pin.sym} 800 1870 0 0 {name=l72 sig_type=std_logic lab=nwm4}
C {lab_pin.sym} 760 1510 0 0 {name=l73 sig_type=std_logic lab=dr4}
C {lab_pin.sym} 760 1630 0 0 {name=l74 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 760 1810 0 0 {name=l75 sig_type=std_logic lab=ckm4}
C {lab_pin.sym} 760 1930 0 0 {name=l76 sig_type=std_logic lab=dr4}
C {lab_pin.sym} -140 1430 0 0 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -140 2010 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 1720 0 1 {name=l79 sig_type=std_logic lab=rm1}
C {lab_pin.sym} 1140 1720 0 0 {name=l80 sig_type=std_logic lab=RESET_B}
C {lab_pin.sym} 1540 1720 0 1 {name=l81 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1440 1630 0 0 {name=l82 sig_type=std_logic lab=m4}
C {lab_pin.sym} 1440 1810 0 0 {name=l83 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1700 1810 0 0 {name=l84 sig_type=std_logic lab=rm1}
C {lab_pin.sym} 2060 1720 0 1 {name=l85 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1960 1630 0 0 {name=l86 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1960 1810 0 0 {name=l87 sig_type=std_logic lab=m3}
C {lab_pin.sym} 2460 1720 0 1 {name=l88 sig_type=std_logic lab=rm3}
C {lab_pin.sym} 2320 1720 0 0 {name=l89 sig_type=std_logic lab=RESET_B}
C {lab_pin.sym} 2720 1720 0 1 {name=l90 sig_type=std_logic lab=m3}
C {lab_pin.sym} 2620 1630 0 0 {name=l91 sig_type=std_logic lab=m2}
C {lab_pin.sym} 2620 1810 0 0 {name=l92 sig_type=std_logic lab=m4}
C {lab_pin.sym} 2880 1810 0 0 {name=l93 sig_type=std_logic lab=rm3}
C {lab_pin.sym} 3240 1720 0 1 {name=l94 sig_type=std_logic lab=m4}
C {lab_pin.sym} 3140 1630 0 0 {name=l95 sig_type=std_logic lab=m3}
C {lab_pin.sym} 3140 1810 0 0 {name=l96 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1060 1430 0 0 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 2010 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 2580 0 1 {name=l99 sig_type=std_logic lab=sr1}
C {lab_pin.sym} -60 2580 0 0 {name=l100 sig_type=std_logic lab=m4}
C {lab_pin.sym} 340 2580 0 1 {name=l101 sig_type=std_logic lab=sr3}
C {lab_pin.sym} 200 2580 0 0 {name=l102 sig_type=std_logic lab=m4}
C {lab_pin.sym} 540 2430 0 0 {name=l103 sig_type=std_logic lab=pws1}
C {lab_pin.sym} 600 2580 0 1 {name=l104 sig_type=std_logic lab=s1}
C {lab_pin.sym} 540 2730 0 0 {name=l105 sig_type=std_logic lab=nws1}
C {lab_pin.sym} 500 2370 0 0 {name=l106 sig_type=std_logic lab=sr1}
C {lab_pin.sym} 500 2490 0 0 {name=l107 sig_type=std_logic lab=cks1}
C {lab_pin.sym} 500 2670 0 0 {name=l108 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 500 2790 0 0 {name=l109 sig_type=std_logic lab=sr1}
C {lab_pin.sym} 800 2430 0 0 {name=l110 sig_type=std_logic lab=pws2}
C {lab_pin.sym} 860 2580 0 1 {name=l111 sig_type=std_logic lab=s2}
C {lab_pin.sym} 800 2730 0 0 {name=l112 sig_type=std_logic lab=nws2}
C {lab_pin.sym} 760 2370 0 0 {name=l113 sig_type=std_logic lab=m4}
C {lab_pin.sym} 760 2490 0 0 {name=l114 sig_type=std_logic lab=cks2}
C {lab_pin.sym} 760 2670 0 0 {name=l115 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 760 2790 0 0 {name=l116 sig_type=std_logic lab=m4}
C {lab_pin.sym} 1060 2430 0 0 {name=l117 sig_type=std_logic lab=pws3}
C {lab_pin.sym} 1120 2580 0 1 {name=l118 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1060 2730 0 0 {name=l119 sig_type=std_logic lab=nws3}
C {lab_pin.sym} 1020 2370 0 0 {name=l120 sig_type=std_logic lab=sr3}
C {lab_pin.sym} 1020 2490 0 0 {name=l121 sig_type=std_logic lab=cks3}
C {lab_pin.sym} 1020 2670 0 0 {name=l122 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1020 2790 0 0 {name=l123 sig_type=std_logic lab=sr3}
C {lab_pin.sym} 1320 2430 0 0 {name=l124 sig_type=std_logic lab=pws4}
C {lab_pin.sym} 1380 2580 0 1 {name=l125 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1320 2730 0 0 {name=l126 sig_type=std_logic lab=nws4}
C {lab_pin.sym} 1280 2370 0 0 {name=l127 sig_type=std_logic lab=m4}
C {lab_pin.sym} 1280 2490 0 0 {name=l128 sig_type=std_logic lab=cks4}
C {lab_pin.sym} 1280 2670 0 0 {name=l129 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1280 2790 0 0 {name=l130 sig_type=std_logic lab=m4}
C {lab_pin.sym} -140 2290 0 0 {name=l131 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -140 2870 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1800 2580 0 1 {name=l133 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1700 2490 0 0 {name=l134 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1700 2670 0 0 {name=l135 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2200 2580 0 1 {name=l136 sig_type=std_logic lab=rs2}
C {lab_pin.sym} 2060 2580 0 0 {name=l137 sig_type=std_logic lab=RESET_B}
C {lab_pin.sym} 2460 2580 0 1 {name=l138 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2360 2490 0 0 {name=l139 sig_type=std_logic lab=s1}
C {lab_pin.sym} 2360 2670 0 0 {name=l140 sig_type=std_logic lab=s3}
C {lab_pin.sym} 2620 2670 0 0 {name=l141 sig_type=std_logic lab=rs2}
C {lab_pin.sym} 2980 2580 0 1 {name=l142 sig_type=std_logic lab=s3}
C {lab_pin.sym} 2880 2490 0 0 {name=l143 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2880 2670 0 0 {name=l144 sig_type=std_logic lab=s4}
C {lab_pin.sym} 3380 2580 0 1 {name=l145 sig_type=std_logic lab=rs4}
C {lab_pin.sym} 3240 2580 0 0 {name=l146 sig_type=std_logic lab=RESET_B}
C {lab_pin.sym} 3640 2580 0 1 {name=l147 sig_type=std_logic lab=s4}
C {lab_pin.sym} 3540 2490 0 0 {name=l148 sig_type=std_logic lab=s3}
C {lab_pin.sym} 3540 2670 0 0 {name=l149 sig_type=std_logic lab=s1}
C {lab_pin.sym} 3800 2670 0 0 {name=l150 sig_type=std_logic lab=rs4}
C {lab_pin.sym} 1580 2290 0 0 {name=l151 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 2870 0 0 {name=l152 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4180 2580 0 0 {name=l153 sig_type=std_logic lab=s1}
C {lab_pin.sym} 4440 2580 0 0 {name=l154 sig_type=std_logic lab=s4}
C {lab_pin.sym} 4100 2290 0 0 {name=l155 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4100 2870 0 0 {name=l156 sig_type=std_logic lab=VSS}
C {ipin.sym} -480 -200 0 0 {name=p1 lab=CLK}
C {ipin.sym} -480 -140 0 0 {name=p2 lab=D}
C {ipin.sym} -480 -80 0 0 {name=p3 lab=RESET_B}
C {opin.sym} 4320 2580 0 0 {name=p4 lab=Q}
C {opin.sym} 4580 2580 0 0 {name=p5 lab=Q_N}
C {iopin.sym} -520 40 0 1 {name=p6 lab=VDD}
C {iopin.sym} -520 100 0 1 {name=p7 lab=VSS}
