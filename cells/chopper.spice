* chopper: four CMOS transmission gates, crossed

.subckt chopper inp inn outp outn s sb vdd vss

* straight path, on while s is high
XMPA outp sb inp vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.8p ad=4.8p ps=34.4u pd=34.4u ; PMOS carries the 0.8 V common mode, sized by hand for about 1 kOhm at ss and -20 C
XMNA outp s  inp vss sg13_lv_nmos w=4u  l=0.13u ng=2 as=1.2p ad=1.2p ps=9.2u pd=9.2u   ; only 0.4 V of drive here, kept small to hold feedthrough down
XMPB outn sb inn vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.8p ad=4.8p ps=34.4u pd=34.4u ; same as XMPA so feedthrough matches
XMNB outn s  inn vss sg13_lv_nmos w=4u  l=0.13u ng=2 as=1.2p ad=1.2p ps=9.2u pd=9.2u

* crossed path, on while s is low
XMPC outp s  inn vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.8p ad=4.8p ps=34.4u pd=34.4u
XMNC outp sb inn vss sg13_lv_nmos w=4u  l=0.13u ng=2 as=1.2p ad=1.2p ps=9.2u pd=9.2u
XMPD outn s  inp vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.8p ad=4.8p ps=34.4u pd=34.4u
XMND outn sb inp vss sg13_lv_nmos w=4u  l=0.13u ng=2 as=1.2p ad=1.2p ps=9.2u pd=9.2u

.ends chopper
