* brokaw_resistors: R1, trimmed R2 and the RA/RB divider in one rppd array
.subckt brokaw_resistors vsns vbg e1 e2 vss r2_trim0 r2_trim1 r2_trim2 r2_trim3 r2_trim4

* Every resistor is the same 6.88 kohm unit (1u x 26.5u), so the layout can
* interleave R1, R2, RA and RB in one array and their ratios track.

* R1, 8 units
* 55 kohm sets 1.0 uA a branch from NF VT ln 8 at 27 C.
XR1_1 e2 r1_1 vss rppd w=1u l=26.5u b=0
XR1_2 r1_1 r1_2 vss rppd w=1u l=26.5u b=0
XR1_3 r1_2 r1_3 vss rppd w=1u l=26.5u b=0
XR1_4 r1_3 r1_4 vss rppd w=1u l=26.5u b=0
XR1_5 r1_4 r1_5 vss rppd w=1u l=26.5u b=0
XR1_6 r1_5 r1_6 vss rppd w=1u l=26.5u b=0
XR1_7 r1_6 r1_7 vss rppd w=1u l=26.5u b=0
XR1_8 r1_7 e1 vss rppd w=1u l=26.5u b=0

* R2 fixed part, 19 units
* At code 14 the segments add 8.5 units, and 2 R2/R1 is 6.89, the zero-TC
* ratio of the VBE table. Code 14 rather than mid-scale centres the range on
* the mismatch run's mean, which sits about one step above nominal.
XR2_1 e1 r2_1 vss rppd w=1u l=26.5u b=0
XR2_2 r2_1 r2_2 vss rppd w=1u l=26.5u b=0
XR2_3 r2_2 r2_3 vss rppd w=1u l=26.5u b=0
XR2_4 r2_3 r2_4 vss rppd w=1u l=26.5u b=0
XR2_5 r2_4 r2_5 vss rppd w=1u l=26.5u b=0
XR2_6 r2_5 r2_6 vss rppd w=1u l=26.5u b=0
XR2_7 r2_6 r2_7 vss rppd w=1u l=26.5u b=0
XR2_8 r2_7 r2_8 vss rppd w=1u l=26.5u b=0
XR2_9 r2_8 r2_9 vss rppd w=1u l=26.5u b=0
XR2_10 r2_9 r2_10 vss rppd w=1u l=26.5u b=0
XR2_11 r2_10 r2_11 vss rppd w=1u l=26.5u b=0
XR2_12 r2_11 r2_12 vss rppd w=1u l=26.5u b=0
XR2_13 r2_12 r2_13 vss rppd w=1u l=26.5u b=0
XR2_14 r2_13 r2_14 vss rppd w=1u l=26.5u b=0
XR2_15 r2_14 r2_15 vss rppd w=1u l=26.5u b=0
XR2_16 r2_15 r2_16 vss rppd w=1u l=26.5u b=0
XR2_17 r2_16 r2_17 vss rppd w=1u l=26.5u b=0
XR2_18 r2_17 r2_18 vss rppd w=1u l=26.5u b=0
XR2_19 r2_18 t16 vss rppd w=1u l=26.5u b=0

* R2 trim segments, LSB half a unit
* Weights 8, 4, 2, 1 and a half unit give a step of 3.44 kohm, 7.9 mV of VREF.
* They sit at the grounded end, under 0.25 V, so the 1.2 V switches keep
* 0.8 V of gate drive at ss_cold.
XS16_1 t16 s16_1 vss rppd w=1u l=26.5u b=0
XS16_2 s16_1 s16_2 vss rppd w=1u l=26.5u b=0
XS16_3 s16_2 s16_3 vss rppd w=1u l=26.5u b=0
XS16_4 s16_3 s16_4 vss rppd w=1u l=26.5u b=0
XS16_5 s16_4 s16_5 vss rppd w=1u l=26.5u b=0
XS16_6 s16_5 s16_6 vss rppd w=1u l=26.5u b=0
XS16_7 s16_6 s16_7 vss rppd w=1u l=26.5u b=0
XS16_8 s16_7 t8 vss rppd w=1u l=26.5u b=0
XS8_1 t8 s8_1 vss rppd w=1u l=26.5u b=0
XS8_2 s8_1 s8_2 vss rppd w=1u l=26.5u b=0
XS8_3 s8_2 s8_3 vss rppd w=1u l=26.5u b=0
XS8_4 s8_3 t4 vss rppd w=1u l=26.5u b=0
XS4_1 t4 s4_1 vss rppd w=1u l=26.5u b=0
XS4_2 s4_1 t2 vss rppd w=1u l=26.5u b=0
XS2_1 t2 t1 vss rppd w=1u l=26.5u b=0
XS1_1 t1 vss vss rppd w=1u l=26.5u b=0 $ two units in parallel, the half-unit LSB
XS1_2 t1 vss vss rppd w=1u l=26.5u b=0 $ as XS1_1

* trim switches
* Thick-oxide switches: an open LV switch leaks past its segment at ff_hot and
* a closed one sends gate current down the string, which took 4.9 mV off VREF
* from 27 to 125 C at code 14. The HV switch leaves 1.8 mV and still turns on
* from the 1.08 V logic level, since its source sits under 0.25 V.
XSW4 t16 r2_trim4 t8 vss sg13_hv_nmos w=40u l=0.45u ng=4 $ minimum L, W for the ss_cold on-resistance
XSW3 t8 r2_trim3 t4 vss sg13_hv_nmos w=40u l=0.45u ng=4 $ as XSW4, one size for every bit
XSW2 t4 r2_trim2 t2 vss sg13_hv_nmos w=40u l=0.45u ng=4 $ as XSW4
XSW1 t2 r2_trim1 t1 vss sg13_hv_nmos w=40u l=0.45u ng=4 $ as XSW4
XSW0 t1 r2_trim0 vss vss sg13_hv_nmos w=40u l=0.45u ng=4 $ as XSW4

* RA, 6 units
* RA:RB = 3:20 gives the gain of 1.150 that the VBE table asks for, and
* 316 kohm in all puts 3.8 uA through MP10.
XRA1 vsns ra1 vss rppd w=1u l=26.5u b=0
XRA2 ra1 ra2 vss rppd w=1u l=26.5u b=0
XRA3 ra2 ra3 vss rppd w=1u l=26.5u b=0
XRA4 ra3 ra4 vss rppd w=1u l=26.5u b=0
XRA5 ra4 ra5 vss rppd w=1u l=26.5u b=0
XRA6 ra5 vbg vss rppd w=1u l=26.5u b=0

* RB, 40 units
XRB1 vbg rb1 vss rppd w=1u l=26.5u b=0
XRB2 rb1 rb2 vss rppd w=1u l=26.5u b=0
XRB3 rb2 rb3 vss rppd w=1u l=26.5u b=0
XRB4 rb3 rb4 vss rppd w=1u l=26.5u b=0
XRB5 rb4 rb5 vss rppd w=1u l=26.5u b=0
XRB6 rb5 rb6 vss rppd w=1u l=26.5u b=0
XRB7 rb6 rb7 vss rppd w=1u l=26.5u b=0
XRB8 rb7 rb8 vss rppd w=1u l=26.5u b=0
XRB9 rb8 rb9 vss rppd w=1u l=26.5u b=0
XRB10 rb9 rb10 vss rppd w=1u l=26.5u b=0
XRB11 rb10 rb11 vss rppd w=1u l=26.5u b=0
XRB12 rb11 rb12 vss rppd w=1u l=26.5u b=0
XRB13 rb12 rb13 vss rppd w=1u l=26.5u b=0
XRB14 rb13 rb14 vss rppd w=1u l=26.5u b=0
XRB15 rb14 rb15 vss rppd w=1u l=26.5u b=0
XRB16 rb15 rb16 vss rppd w=1u l=26.5u b=0
XRB17 rb16 rb17 vss rppd w=1u l=26.5u b=0
XRB18 rb17 rb18 vss rppd w=1u l=26.5u b=0
XRB19 rb18 rb19 vss rppd w=1u l=26.5u b=0
XRB20 rb19 rb20 vss rppd w=1u l=26.5u b=0
XRB21 rb20 rb21 vss rppd w=1u l=26.5u b=0
XRB22 rb21 rb22 vss rppd w=1u l=26.5u b=0
XRB23 rb22 rb23 vss rppd w=1u l=26.5u b=0
XRB24 rb23 rb24 vss rppd w=1u l=26.5u b=0
XRB25 rb24 rb25 vss rppd w=1u l=26.5u b=0
XRB26 rb25 rb26 vss rppd w=1u l=26.5u b=0
XRB27 rb26 rb27 vss rppd w=1u l=26.5u b=0
XRB28 rb27 rb28 vss rppd w=1u l=26.5u b=0
XRB29 rb28 rb29 vss rppd w=1u l=26.5u b=0
XRB30 rb29 rb30 vss rppd w=1u l=26.5u b=0
XRB31 rb30 rb31 vss rppd w=1u l=26.5u b=0
XRB32 rb31 rb32 vss rppd w=1u l=26.5u b=0
XRB33 rb32 rb33 vss rppd w=1u l=26.5u b=0
XRB34 rb33 rb34 vss rppd w=1u l=26.5u b=0
XRB35 rb34 rb35 vss rppd w=1u l=26.5u b=0
XRB36 rb35 rb36 vss rppd w=1u l=26.5u b=0
XRB37 rb36 rb37 vss rppd w=1u l=26.5u b=0
XRB38 rb37 rb38 vss rppd w=1u l=26.5u b=0
XRB39 rb38 rb39 vss rppd w=1u l=26.5u b=0
XRB40 rb39 vss vss rppd w=1u l=26.5u b=0

* end dummies
XDUM1 vss vss vss rppd w=1u l=26.5u b=0 $ one unit at each end of each of the two rows
XDUM2 vss vss vss rppd w=1u l=26.5u b=0 $ as XDUM1
XDUM3 vss vss vss rppd w=1u l=26.5u b=0 $ as XDUM1
XDUM4 vss vss vss rppd w=1u l=26.5u b=0 $ as XDUM1

.ends brokaw_resistors
