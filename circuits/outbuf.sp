* Ourano-Chirp output buffer
* A cascode preamplifier with shunt feedback drives the open-drain cascode directly: O1 is M3's
* gate. The feedback holds G at O1's DC, so M3's VGS is M1's plus M1's degeneration drop, and
* M3 tracks M1 with no coupling capacitor and no bias network on its gate.
* NB is not used by this cut; the port stays for the block's port list.

* Input coupling
.subckt outbuf_input DOUT G VSS
* 11u x 11u, about 0.19 pF: into the gate's low feedback resistance it is a high-pass that
* makes up part of DOUT's tilt towards f0
XCi G DOUT cap_cmim w=11u l=11u
* bottom plate on G, so DOUT, the doubler's high-impedance node, carries the least capacitance
XCip G VSS cparasitic c=15f
XCwd DOUT VSS cparasitic c=3f
.ends outbuf_input

* Cascode common-source preamplifier
.subckt outbuf_preamp VDD VSS ENB G O1
* cascode gate two diode drops above VSS, about 1.0 V (tt), fed from VDD
* The switch sits at the top, so EN drives gates only, and VC is pulled to VSS while disabled,
* which turns the stage off.
XMcs EV ENB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMcd VC ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XRct EV VC VSS rsil w=0.5u l=200u b=0
XMc1 VC VC X1 VSS sg13_lv_nmos w=8u l=0.13u ng=1
XMc2 X1 X1 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=1
* 0.16 pF: holds M2's gate at 2f0 (at 5u x 5u the cascode gate moved with O1, 1.3 dB of gain
* lost), and with the 2.8 kohm feed still lets VC rise in under 1 ns after EN. A slower VC
* leaves O1 at VDD while M4 turns on: 0.62 pF gave a 17 mA output burst at enable.
XCc VC VSS cap_cmim w=10u l=10u

* 48u/0.13u: 2.07 mA (tt), 1.50 mA (ss_cold)
XM1 N1 G S1 VSS sg13_lv_nmos w=48u l=0.13u ng=16
* 15 ohm with 3.9 pF: sets O1's DC with M1's VGS, and so the output stage's current
XRs S1 VSS VSS rsil w=2u l=4.35u b=0
XCs S1 VSS cap_cmim w=50u l=50u
* 66u/0.13u cascode: N1 at 0.33 V keeps M1 saturated
XM2 O1 VC N1 VSS sg13_lv_nmos w=66u l=0.13u ng=22
* 210 ohm: sets M1's current from VDD - VGS, and with about 120 fF on O1 a pole near 6 GHz
XRL VDD O1 VSS rsil w=0.5u l=15u b=0

XCwg G VSS cparasitic c=3f
XCwn N1 VSS cparasitic c=2f
XCws S1 VSS cparasitic c=3f
XCwo O1 VSS cparasitic c=4f
XCwc VC VSS cparasitic c=2f
XCwx X1 VSS cparasitic c=1f
XCwv EV VSS cparasitic c=1f
.ends outbuf_preamp

* Shunt feedback, also the gate bias
.subckt outbuf_feedback O1 G VSS
* 420 ohm: sets G's DC. The low gate resistance makes the input coupling a high-pass, and
* it trades 2f0 gain for a flat chain: at 0.98 kohm f0 had 3 dB more current gain than 2f0.
XRf O1 G VSS rsil w=0.5u l=30u b=0
.ends outbuf_feedback

* Open-drain cascode, gate on O1
.subckt outbuf_output VDD VSS ENB O1 OUT
* 62u/0.13u: 4.1 mA (tt), 2.6 mA (ss_cold), sized to the power limit at tt; narrow to keep
* O1's capacitance low
XM3 N3 O1 VSS VSS sg13_lv_nmos w=62u l=0.13u ng=20
* 62u/0.13u cascode: keeps M3 saturated at ss_cold, and its gate EC is the output's enable
XM4 OUT EC N3 VSS sg13_lv_nmos w=62u l=0.13u ng=20

* cascode gate switch
* 4u/0.13u: charges EC in about 0.5 ns
XMep EC ENB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XMed EC ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* 0.6 pF keeps EC quiet under the output swing
XCe EC VSS cap_cmim w=20u l=20u

XCwn N3 VSS cparasitic c=5f
XCwo OUT VSS cparasitic c=5f
XCwe EC VSS cparasitic c=2f
.ends outbuf_output

.subckt outbuf VDD VSS NB EN DOUT OUT
* enable inverter, shared by both stages
* 2u/0.13u: drives about 7 um of switch gates in well under 100 ps
XMip ENB EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMin ENB EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XCwi ENB VSS cparasitic c=2f

XI DOUT G VSS outbuf_input
XP VDD VSS ENB G O1 outbuf_preamp
XF O1 G VSS outbuf_feedback
XO VDD VSS ENB O1 OUT outbuf_output
.ends outbuf
