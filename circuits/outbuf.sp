* Ourano-Chirp output buffer

* Input coupling
.subckt outbuf_input DOUT G VSS
* 47 fF against the gate's shunt impedance: the high-pass that keeps f0 gain under 2f0 gain
XCi G DOUT cap_cmim w=5.5u l=5.5u
* bottom plate on DOUT, the 250 ohm side
XCip DOUT VSS cparasitic c=6.5f
XCwd DOUT VSS cparasitic c=3f
.ends outbuf_input

* Cascode common-source preamplifier
.subckt outbuf_preamp VDD VSS EN NB G O1 VC
* enable inverter
XMip ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMin ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* cascode gate two diode drops above VSS, about 1.0 V (tt), fed from VDD
* The switch sits at the top, so EN drives gates only, and VC is pulled to VSS while disabled.
XMcs EV ENB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMcd VC ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XRct EV VC VSS rsil w=0.5u l=200u b=0
XMc1 VC VC X1 VSS sg13_lv_nmos w=8u l=0.13u ng=1
XMc2 X1 X1 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=1
XCc VC VSS cap_cmim w=5u l=5u

* 42u/0.13u: 11 mS at 1.28 mA (tt)
XM1 N1 G VSS VSS sg13_lv_nmos w=42u l=0.13u ng=21
XM2 O1 VC N1 VSS sg13_lv_nmos w=42u l=0.13u ng=21
* 1.4 kohm load, 0.39 mA (tt)
XRL VDD O1 VSS rsil w=1u l=200u b=0

* PMOS source, 20:1 from a 50 uA copy of IBIAS, 0.89 mA (tt)
* Most of the preamplifier current comes from IBIAS, so gm and the f0 margin hold at ss_cold.
XMPL O1 PL VDD VDD sg13_lv_pmos w=20u l=0.13u ng=10
XMPD PL PL VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMSL PL EN NSL VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMBL NSL NB VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2
* Bypass PL to VDD. Without it the PMOS's gate-drain capacitance feeds O1 back to itself.
XCpl PL VDD cap_cmim w=8u l=8u
XCplp VDD VSS cparasitic c=12f

XCwg G VSS cparasitic c=3f
XCwn N1 VSS cparasitic c=2f
XCwo O1 VSS cparasitic c=4f
XCwc VC VSS cparasitic c=2f
XCwx X1 VSS cparasitic c=1f
XCwi ENB VSS cparasitic c=1f
XCwv EV VSS cparasitic c=1f
XCwp PL VSS cparasitic c=2f
XCws NSL VSS cparasitic c=1f
.ends outbuf_preamp

* Shunt feedback, also the gate bias
.subckt outbuf_feedback O1 G VSS
* 710 ohm: low gate impedance, so the 47 fF input coupling acts as the high-pass
XRf O1 G VSS rsil w=0.5u l=50u b=0
.ends outbuf_feedback

* Second gain stage, gate on O1 at DC
.subckt outbuf_driver VDD VSS VC O1 O2
* 44u/0.13u: mirrors M1 at 1.11 mA, 10.5 mS (tt)
XM5 N5 O1 S5 VSS sg13_lv_nmos w=44u l=0.13u ng=22
XM6 O2 VC N5 VSS sg13_lv_nmos w=44u l=0.13u ng=22
* 17 ohm with 3.0 pF: a zero near 3 GHz lifts 2f0 over f0
XRs5 S5 VSS VSS rsil w=4u l=8.6u b=0
* bottom plate on VSS
XCs5 S5 VSS cap_cmim w=45u l=45u
* 180 ohm: a low load flattens the stage, so less high-pass is needed ahead of it
XRL2 VDD O2 VSS rsil w=1u l=25u b=0
XCwn N5 VSS cparasitic c=2f
XCws S5 VSS cparasitic c=3f
XCwo O2 VSS cparasitic c=4f
.ends outbuf_driver

* Open-drain cascode and its gate bias
.subckt outbuf_output VDD VSS NB EN IN OUT
* 384 fF coupling against 160 fF of M3 gate, bottom plate on IN, the low-impedance side
XCo G3 IN cap_cmim w=16u l=16u
XCop IN VSS cparasitic c=24f
* 130 ohm gate feed from the replica diode, short to keep the 0.55 pF on G3 quick after EN
XRb B3 G3 VSS rsil w=0.5u l=8u b=0
* 96u/0.13u: 27 mS at 3.0 mA (tt), 1.1 mA peak needs no more
XM3 N3 G3 VSS VSS sg13_lv_nmos w=96u l=0.13u ng=48
* 96u/0.13u cascode: keeps M3 saturated at ss_cold, N3 at 0.5 V (tt)
XM4 OUT EC N3 VSS sg13_lv_nmos w=96u l=0.13u ng=48

* enable inverter and cascode gate switch
XMop ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMon ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* 4u/0.13u: charges EC in about 0.5 ns
XMep EC ENB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XMed EC ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* 0.6 pF keeps EC quiet under the output swing
XCe EC VSS cap_cmim w=20u l=20u

* Replica of M3 and M4 at 1/24, 120 uA (tt)
* The replica's 1/gm sets how fast G3 settles after EN, hence more current than matching needs.
XM3r N3R B3 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XM4r B3 EC N3R VSS sg13_lv_nmos w=4u l=0.13u ng=2
* PMOS mirror 2.4:1 from a 50 uA copy of IBIAS, switched on the drain side
XMP2 B3 PB VDD VDD sg13_lv_pmos w=24u l=0.5u ng=12
XMP1 PB PB VDD VDD sg13_lv_pmos w=10u l=0.5u ng=5
XMS PB EN NS VSS sg13_lv_nmos w=4u l=0.13u ng=1
XMB NS NB VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2
* Hold B3 a threshold below VDD while disabled. It then starts near its final value after EN
* rather than at VDD, which would overshoot the output current threefold.
XMH VDD ENB B3 VSS sg13_lv_nmos w=1u l=0.13u ng=1

XCw3 G3 VSS cparasitic c=3f
XCwn N3 VSS cparasitic c=5f
XCwo OUT VSS cparasitic c=5f
XCwe EC VSS cparasitic c=2f
XCwb B3 VSS cparasitic c=2f
XCwr N3R VSS cparasitic c=1f
XCwp PB VSS cparasitic c=2f
XCws NS VSS cparasitic c=1f
XCwi ENB VSS cparasitic c=1f
.ends outbuf_output

.subckt outbuf VDD VSS NB EN DOUT OUT
XI DOUT G VSS outbuf_input
XP VDD VSS EN NB G O1 VC outbuf_preamp
XF O1 G VSS outbuf_feedback
XD VDD VSS VC O1 O2 outbuf_driver
XO VDD VSS NB EN O2 OUT outbuf_output
.ends outbuf
