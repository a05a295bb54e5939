.subckt iref trim4 trim3 trim2 trim1 trim0 imon isnk1 isnk2 isrc1 isrc2 isrc3 hold holdi reg_o reg_i vdd vss
* ptat core, 0.5 uA: dV = n UT ln 8 across R1
* unit pmos of the pair: 20 fingers, IC about 0.05, area for matching
XP1 pgp pgp vdd vdd sg13_hv_pmos w=200u l=2u ng=20
* k = 8: eight unit devices in their own well, bulk at source
XP2a vrh pgp s2 s2 sg13_hv_pmos w=200u l=2u ng=20
XP2b vrh pgp s2 s2 sg13_hv_pmos w=200u l=2u ng=20
XP2c vrh pgp s2 s2 sg13_hv_pmos w=200u l=2u ng=20
XP2d vrh pgp s2 s2 sg13_hv_pmos w=200u l=2u ng=20
XP2e vrh pgp s2 s2 sg13_hv_pmos w=200u l=2u ng=20
XP2f vrh pgp s2 s2 sg13_hv_pmos w=200u l=2u ng=20
XP2g vrh pgp s2 s2 sg13_hv_pmos w=200u l=2u ng=20
XP2h vrh pgp s2 s2 sg13_hv_pmos w=200u l=2u ng=20
* core mirror: long, strong inversion, area for ratio accuracy
XN1 pgp ngn vss vss sg13_hv_nmos w=2u l=80u
XN2 ngn ngn vss vss sg13_hv_nmos w=2u l=80u
* R1: 12.24 units, R2(16)/R1 sets 10 uA at code 16
XR1_1 vdd r1_1 vss rppd w=1u l=50u
XR1_2 r1_1 r1_2 vss rppd w=1u l=50u
XR1_3 r1_2 r1_3 vss rppd w=1u l=50u
XR1_4 r1_3 r1_4 vss rppd w=1u l=50u
XR1_5 r1_4 r1_5 vss rppd w=1u l=50u
XR1_6 r1_5 r1_6 vss rppd w=1u l=50u
XR1_7 r1_6 r1_7 vss rppd w=1u l=50u
XR1_8 r1_7 r1_8 vss rppd w=1u l=50u
XR1_9 r1_8 r1_9 vss rppd w=1u l=50u
XR1_10 r1_9 r1_10 vss rppd w=1u l=50u
XR1_11 r1_10 r1_11 vss rppd w=1u l=50u
XR1_12 r1_11 r1_12 vss rppd w=1u l=50u
XR1_13 r1_12 s2 vss rppd w=1u l=12u
*
* R2 in the same branch: V_REF = vrh - vrl, R2 = R_lsb (144 + code), unit = 16 R_lsb
XR2_1 vrh r2_1 vss rppd w=1u l=50u
XR2_2 r2_1 r2_2 vss rppd w=1u l=50u
XR2_3 r2_2 r2_3 vss rppd w=1u l=50u
XR2_4 r2_3 r2_4 vss rppd w=1u l=50u
XR2_5 r2_4 r2_5 vss rppd w=1u l=50u
XR2_6 r2_5 r2_6 vss rppd w=1u l=50u
XR2_7 r2_6 r2_7 vss rppd w=1u l=50u
XR2_8 r2_7 r2_8 vss rppd w=1u l=50u
XR2_9 r2_8 t4 vss rppd w=1u l=50u
* bit 4: 16 R_lsb, one unit
XR2_b4 t4 t3 vss rppd w=1u l=50u
* bit 3: 8 R_lsb, two units in parallel
XR2_b3a t3 t2 vss rppd w=1u l=50u
XR2_b3b t3 t2 vss rppd w=1u l=50u
* bit 2: 4 R_lsb, four in parallel
XR2_b2a t2 t1 vss rppd w=1u l=50u
XR2_b2b t2 t1 vss rppd w=1u l=50u
XR2_b2c t2 t1 vss rppd w=1u l=50u
XR2_b2d t2 t1 vss rppd w=1u l=50u
* bit 1: 2 R_lsb, eight in parallel
XR2_b1a t1 t0 vss rppd w=1u l=50u
XR2_b1b t1 t0 vss rppd w=1u l=50u
XR2_b1c t1 t0 vss rppd w=1u l=50u
XR2_b1d t1 t0 vss rppd w=1u l=50u
XR2_b1e t1 t0 vss rppd w=1u l=50u
XR2_b1f t1 t0 vss rppd w=1u l=50u
XR2_b1g t1 t0 vss rppd w=1u l=50u
XR2_b1h t1 t0 vss rppd w=1u l=50u
* bit 0: 1 R_lsb, sixteen in parallel
XR2_b0a t0 ngn vss rppd w=1u l=50u
XR2_b0b t0 ngn vss rppd w=1u l=50u
XR2_b0c t0 ngn vss rppd w=1u l=50u
XR2_b0d t0 ngn vss rppd w=1u l=50u
XR2_b0e t0 ngn vss rppd w=1u l=50u
XR2_b0f t0 ngn vss rppd w=1u l=50u
XR2_b0g t0 ngn vss rppd w=1u l=50u
XR2_b0h t0 ngn vss rppd w=1u l=50u
XR2_b0i t0 ngn vss rppd w=1u l=50u
XR2_b0j t0 ngn vss rppd w=1u l=50u
XR2_b0k t0 ngn vss rppd w=1u l=50u
XR2_b0l t0 ngn vss rppd w=1u l=50u
XR2_b0m t0 ngn vss rppd w=1u l=50u
XR2_b0n t0 ngn vss rppd w=1u l=50u
XR2_b0o t0 ngn vss rppd w=1u l=50u
XR2_b0p t0 ngn vss rppd w=1u l=50u
* trim switches: about 25 Ohm on, well below 820 Ohm lsb
XS4 t4 tb4 t3 vss sg13_hv_nmos w=80u l=0.45u ng=8
XS3 t3 tb3 t2 vss sg13_hv_nmos w=80u l=0.45u ng=8
XS2 t2 tb2 t1 vss sg13_hv_nmos w=80u l=0.45u ng=8
XS1 t1 tb1 t0 vss sg13_hv_nmos w=80u l=0.45u ng=8
XS0 t0 tb0 ngn vss sg13_hv_nmos w=80u l=0.45u ng=8
* trim inverters: switch on when bit low
XI4p tb4 trim4 vdd vdd sg13_hv_pmos w=2u l=0.5u
XI4n tb4 trim4 vss vss sg13_hv_nmos w=1u l=0.5u
XI3p tb3 trim3 vdd vdd sg13_hv_pmos w=2u l=0.5u
XI3n tb3 trim3 vss vss sg13_hv_nmos w=1u l=0.5u
XI2p tb2 trim2 vdd vdd sg13_hv_pmos w=2u l=0.5u
XI2n tb2 trim2 vss vss sg13_hv_nmos w=1u l=0.5u
XI1p tb1 trim1 vdd vdd sg13_hv_pmos w=2u l=0.5u
XI1n tb1 trim1 vss vss sg13_hv_nmos w=1u l=0.5u
XI0p tb0 trim0 vdd vdd sg13_hv_pmos w=2u l=0.5u
XI0n tb0 trim0 vss vss sg13_hv_nmos w=1u l=0.5u
*
* regulator: replica pair split by V_REF, I1 = 3 I2
* replica of ota1 input device, one half, 2 Iu each: area for offset
XMB reg_o ngn cs cs sg13_hv_pmos w=42u l=1u ng=6
XMA na vrh cs cs sg13_hv_pmos w=42u l=1u ng=6
* 3:1 comparison mirror: area for ratio, pole at na kept above 1 MHz
XNA na na vss vss sg13_hv_nmos w=16u l=16u
XNC1 reg_o na vss vss sg13_hv_nmos w=16u l=16u
XNC2 reg_o na vss vss sg13_hv_nmos w=16u l=16u
XNC3 reg_o na vss vss sg13_hv_nmos w=16u l=16u
* dominant pole at the error amplifier output, 11 pF in two units below the kit's largest MIM
XCX1 reg_o vss cap_cmim w=60.1u l=60.1u
XCX2 reg_o vss cap_cmim w=60.1u l=60.1u
* tail driver: error voltage to current
XMG pg reg_i gs vss sg13_hv_nmos w=8u l=2u
* degeneration, 104 kOhm: bounds the tail current, sets loop gm
XRG1 gs rg1 vss rppd w=1u l=50u
XRG2 rg1 rg2 vss rppd w=1u l=50u
XRG3 rg2 rg3 vss rppd w=1u l=50u
XRG4 rg3 rg4 vss rppd w=1u l=50u
XRG5 rg4 rg5 vss rppd w=1u l=50u
XRG6 rg5 rg6 vss rppd w=1u l=50u
XRG7 rg6 rg7 vss rppd w=1u l=50u
XRG8 rg7 vss vss rppd w=1u l=50u
*
* pmos mirror, unit 2.5 uA: diode, tail (4), outputs
XPD pg pg vdd vdd sg13_hv_pmos w=4u l=4u
XPT1 cs pg vdd vdd sg13_hv_pmos w=4u l=4u
XPT2 cs pg vdd vdd sg13_hv_pmos w=4u l=4u
XPT3 cs pg vdd vdd sg13_hv_pmos w=4u l=4u
XPT4 cs pg vdd vdd sg13_hv_pmos w=4u l=4u
XPM1 imon pg vdd vdd sg13_hv_pmos w=4u l=4u
XPM2 imon pg vdd vdd sg13_hv_pmos w=4u l=4u
XPM3 imon pg vdd vdd sg13_hv_pmos w=4u l=4u
XPM4 imon pg vdd vdd sg13_hv_pmos w=4u l=4u
XPS1 isrc1 pg vdd vdd sg13_hv_pmos w=4u l=4u
XPS2 isrc2 pg vdd vdd sg13_hv_pmos w=4u l=4u
XPS3 isrc3 pg vdd vdd sg13_hv_pmos w=4u l=4u
XPN ng pg vdd vdd sg13_hv_pmos w=4u l=4u
* nmos mirror, unit 2.5 uA: diode and sinks
XND ng ng vss vss sg13_hv_nmos w=2u l=4u
XNS1 isnk1 ng vss vss sg13_hv_nmos w=2u l=4u
XNS2 isnk2 ng vss vss sg13_hv_nmos w=2u l=4u
*
* start-up: leaker minus output copy, the rest mirrored as injection
* leaker: about 0.5 uA, always on
XPL rdyn vss vdd vdd sg13_hv_pmos w=0.5u l=100u
* output copy: Iu takes the whole leaker once the output is up
XNR rdyn ng vss vss sg13_hv_nmos w=2u l=4u
* diode: carries leaker minus copy
XDR rdyn rdyn vss vss sg13_hv_nmos w=1u l=4u
* core injector: pulls the ptat pmos gates
XSU1 pgp rdyn vss vss sg13_hv_nmos w=1u l=4u
* regulator injector: pulls the mirror gates, feeds the tail
XSU2 pg rdyn vss vss sg13_hv_nmos w=1u l=4u
*
* hold timer: a ptat copy and a long always-on pmos charge tc after ready
* ptat part: one finger of the unit, about 50 nA, rises with temperature
XPH tc pgp vdd vdd sg13_hv_pmos w=20u l=2u
* always-on part: about 0.1 uA, falls with temperature and at low vdd
XPH1 th1 vss vdd vdd sg13_hv_pmos w=0.5u l=100u
XPH2 th2 vss th1 vdd sg13_hv_pmos w=0.5u l=100u
XPH3 th3 vss th2 vdd sg13_hv_pmos w=0.5u l=100u
XPH4 tc vss th3 vdd sg13_hv_pmos w=0.5u l=100u
* timer cap, two units as XCX
XCT1 tc vss cap_cmim w=60.1u l=60.1u
XCT2 tc vss cap_cmim w=60.1u l=60.1u
* reset while not ready: 8x the start-up diode, outruns the timer source
XRS tc rdyn vss vss sg13_hv_nmos w=8u l=4u
* threshold inverter: strong pmos, weak nmos, trips near vdd - |vtp|
XH1p h1 tc vdd vdd sg13_hv_pmos w=4u l=0.5u
XH1n h1 tc vss vss sg13_hv_nmos w=0.5u l=10u
* latch: pulls tc to vdd once tripped
XHL tc h1 vdd vdd sg13_hv_pmos w=0.5u l=2u
* buffers
XH2p h2 h1 vdd vdd sg13_hv_pmos w=2u l=0.5u
XH2n h2 h1 vss vss sg13_hv_nmos w=1u l=0.5u
XH3p hold h2 vdd vdd sg13_hv_pmos w=2u l=0.5u
XH3n hold h2 vss vss sg13_hv_nmos w=1u l=0.5u
* holdi: falls about 1 us after hold, so the virtual nodes float before the clamps and the input short open
XH4p holdi h2 vdd vdd sg13_hv_pmos w=2u l=0.5u
XH4n holdi h2 hs vss sg13_hv_nmos w=1u l=0.5u
* a quarter unit, about 0.6 uA into 0.6 pF
XH4s hs ng vss vss sg13_hv_nmos w=0.5u l=4u
XCI holdi vss cap_cmim w=20u l=20u
.ends iref
