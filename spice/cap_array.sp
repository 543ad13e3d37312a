.subckt cap_array TOP VG TRIM0 TRIM1 TRIM2 AVSS wf=22.26u wu=11.745u

* FIXED PART
* Four squares of 0.2075 C each, 0.83 C in all
XCfix0 TOP VG cap_cmim w={wf} l={wf}
XCfix1 TOP VG cap_cmim w={wf} l={wf}
XCfix2 TOP VG cap_cmim w={wf} l={wf}
XCfix3 TOP VG cap_cmim w={wf} l={wf}

* BINARY UNITS
* One unit is 0.058 C, so one code step moves RC by 5.8 % of nominal
XCu0 TOP bot0 cap_cmim w={wu} l={wu}
XCu1a TOP bot1 cap_cmim w={wu} l={wu}
XCu1b TOP bot1 cap_cmim w={wu} l={wu}
XCu2a TOP bot2 cap_cmim w={wu} l={wu}
XCu2b TOP bot2 cap_cmim w={wu} l={wu}
XCu2c TOP bot2 cap_cmim w={wu} l={wu}
XCu2d TOP bot2 cap_cmim w={wu} l={wu}

* TRIM SWITCHES
* On the virtual-ground side, where Vgs is 0.9 V and the plates barely move.
* Width scales with the bit so Ron C stays under 30 ps
XMs0 bot0 TRIM0 VG AVSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMs1 bot1 TRIM1 VG AVSS sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMs2 bot2 TRIM2 VG AVSS sg13_lv_nmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u
.ends cap_array
