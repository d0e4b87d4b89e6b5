* angle-rail trim DAC: gm-tracking current sinks into the folding nodes

.subckt ar_trimdac vdd vss bn itrim_a itrim_b trim0 trim1 trim2 trim3 trim4 trim5 pd pdb

* gate chain bias
* An eighth of the ibias diode gives 0.25 uA; the PMOS pair copies it 1:1.
XMBN bias_p bn vss vss sg13_hv_nmos w=1u l=4u
XMBP bias_p bias_p vdd vdd sg13_hv_pmos w=2u l=4u
XMG gate_hi bias_p vdd vdd sg13_hv_pmos w=2u l=4u

* replica drive
* Two 50 kohm rppd at 0.25 uA set dV near 24 mV, small enough to keep the pair linear.
XR1 gate_hi gate_mid vss rppd w=0.5u l=96u
XR2 gate_mid gate_lo vss rppd w=0.5u l=96u

* common gate level
* Two 2/4 diodes at 0.25 uA put the gates near 1.5 V and the tail near 0.5 V.
XMS1 gate_lo gate_lo stack vss sg13_hv_nmos w=2u l=4u
XMS2 stack stack vss vss sg13_hv_nmos w=2u l=4u

* replica of the N input pair
* A quarter of the pair's W/L at 0.25 uA per side keeps its inversion level. The doubled
* W and L give four times the area, which halves the offset of the pair against the 24 mV
* drive that sets the step.
XMRH1 drain_hi gate_hi mid_hi vss sg13_hv_nmos w=2.5u l=16u
XMRH2 mid_hi gate_hi tail vss sg13_hv_nmos w=2.5u l=16u
XMRL1 drain_lo gate_lo mid_lo vss sg13_hv_nmos w=2.5u l=16u
XMRL2 mid_lo gate_lo tail vss sg13_hv_nmos w=2.5u l=16u
* A quarter of the N tail, 0.5 uA.
XMRT tail bn vss vss sg13_hv_nmos w=2u l=4u

* pair load
* Long PMOS copy the low side's current to the high side, so only I1 - I2 is left for the
* master. Their mismatch lands on a difference of a sixth of the branch current, so they
* are 80 um2 each.
XMLL drain_lo drain_lo vdd vdd sg13_hv_pmos w=4u l=20u
XMLH drain_hi drain_lo vdd vdd sg13_hv_pmos w=4u l=20u

* master
* Five equal 2/10 PMOS carry I1 - I2, about 40 nA at tt 27 C.
XMM1 drain_hi drain_hi vdd vdd sg13_hv_pmos w=2u l=10u
XMM2 drain_hi drain_hi vdd vdd sg13_hv_pmos w=2u l=10u
XMM3 drain_hi drain_hi vdd vdd sg13_hv_pmos w=2u l=10u
XMM4 drain_hi drain_hi vdd vdd sg13_hv_pmos w=2u l=10u
XMM5 drain_hi drain_hi vdd vdd sg13_hv_pmos w=2u l=10u

* master copy
* Ten of the same copy I1 - I2 1:1 into ten unit stacks, so one unit is still (I1 - I2)/5.
* Ten stacks rather than five double the current that charges the unit gates and halve
* their settling tail C nUT / I, which set the wake time (Design failures, "DAC unit
* gates that settled slowly").
XMC1 unit_gate drain_hi vdd vdd sg13_hv_pmos w=2u l=10u
XMC2 unit_gate drain_hi vdd vdd sg13_hv_pmos w=2u l=10u
XMC3 unit_gate drain_hi vdd vdd sg13_hv_pmos w=2u l=10u
XMC4 unit_gate drain_hi vdd vdd sg13_hv_pmos w=2u l=10u
XMC5 unit_gate drain_hi vdd vdd sg13_hv_pmos w=2u l=10u
XMC6 unit_gate drain_hi vdd vdd sg13_hv_pmos w=2u l=10u
XMC7 unit_gate drain_hi vdd vdd sg13_hv_pmos w=2u l=10u
XMC8 unit_gate drain_hi vdd vdd sg13_hv_pmos w=2u l=10u
XMC9 unit_gate drain_hi vdd vdd sg13_hv_pmos w=2u l=10u
XMC10 unit_gate drain_hi vdd vdd sg13_hv_pmos w=2u l=10u

* unit diode
* Whole unit stacks, so the copy ratio is set by unit count alone.
XMD1A unit_gate unit_gate diode1 vss sg13_hv_nmos w=2u l=10u
XMD1B diode1 unit_gate vss vss sg13_hv_nmos w=2u l=10u
XMD2A unit_gate unit_gate diode2 vss sg13_hv_nmos w=2u l=10u
XMD2B diode2 unit_gate vss vss sg13_hv_nmos w=2u l=10u
XMD3A unit_gate unit_gate diode3 vss sg13_hv_nmos w=2u l=10u
XMD3B diode3 unit_gate vss vss sg13_hv_nmos w=2u l=10u
XMD4A unit_gate unit_gate diode4 vss sg13_hv_nmos w=2u l=10u
XMD4B diode4 unit_gate vss vss sg13_hv_nmos w=2u l=10u
XMD5A unit_gate unit_gate diode5 vss sg13_hv_nmos w=2u l=10u
XMD5B diode5 unit_gate vss vss sg13_hv_nmos w=2u l=10u
XMD6A unit_gate unit_gate diode6 vss sg13_hv_nmos w=2u l=10u
XMD6B diode6 unit_gate vss vss sg13_hv_nmos w=2u l=10u
XMD7A unit_gate unit_gate diode7 vss sg13_hv_nmos w=2u l=10u
XMD7B diode7 unit_gate vss vss sg13_hv_nmos w=2u l=10u
XMD8A unit_gate unit_gate diode8 vss sg13_hv_nmos w=2u l=10u
XMD8B diode8 unit_gate vss vss sg13_hv_nmos w=2u l=10u
XMD9A unit_gate unit_gate diode9 vss sg13_hv_nmos w=2u l=10u
XMD9B diode9 unit_gate vss vss sg13_hv_nmos w=2u l=10u
XMD10A unit_gate unit_gate diode10 vss sg13_hv_nmos w=2u l=10u
XMD10B diode10 unit_gate vss vss sg13_hv_nmos w=2u l=10u

* power-up and wake kick
* The unit gates charge from the 40 nA master alone, which leaves a trimmed part wrong
* for about 30 us after the ramp. A spare unit stack against a half-strength master copy
* senses the unit current, and a copy of the gate-chain bias charges the gates until that
* current passes half its final value. Waiting for the master to conduct is no cure,
* because it conducts within 1 us with the gates still near 0 V.
* Both sides are four units wide: at one unit the sense node fell on 4 nA and the kick
* let go about 2 us after the gates had passed their value, carrying them 50 to 70 mV past
* it (Design failures, "DAC overshoot after a wake").
XMKC1 sense_x drain_hi vdd vdd sg13_hv_pmos w=8u l=10u
XMKC2 sense drain_hi sense_x vdd sg13_hv_pmos w=8u l=10u
XMKSA sense unit_gate spare vss sg13_hv_nmos w=8u l=10u
XMKSB spare unit_gate vss vss sg13_hv_nmos w=8u l=10u
* A weak 0.5/2 NMOS against a strong 1/0.5 PMOS moves the inverter's trip up toward vdd,
* so the kick lets go after the sense node has fallen a shorter way on its nA of net
* current. The spare stack sits beside these devices, off the unit array, because the
* sense wire's capacitance delayed the release by microseconds.
XMKIN kick_n sense vss vss sg13_hv_nmos w=0.5u l=2u
XMKIP kick_n sense vdd vdd sg13_hv_pmos w=1u l=0.5u
* The gate-chain bias, 0.25 uA. The sense node swings from vdd on a wake and lets go
* about 2 us after pd falls, so a 1 uA kick carried the unit gates 130 mV past their
* value and the output 140 mV past its final level.
XMKS kick_src bias_p vdd vdd sg13_hv_pmos w=2u l=4u
* long switch: its leakage lands on the unit gates
XMKW unit_gate kick_n kick_src vdd sg13_hv_pmos w=1u l=2u

* power-down
* The unit gates go to vss, so every wake starts from the same dark state, and the sense
* node to vdd, which arms the kick at once. The gate-chain bias goes to vdd with them,
* because the kick source would feed the unit-gate clamp through the armed kick switch.
* The master is left free: its copies carry at most its 40 nA into the clamp, decaying
* within microseconds, and it comes back at once on a wake.
XMPUG unit_gate pd vss vss sg13_hv_nmos w=1u l=1u
XMPSE sense pdb vdd vdd sg13_hv_pmos w=1u l=1u
XMPBI bias_p pdb vdd vdd sg13_hv_pmos w=1u l=1u

* unit sinks
* Two 2/10 NMOS in series per unit give 40 um2 of gate for matching at 8 nA.
* group 1
XMU0_0A group0 unit_gate unit0_0 vss sg13_hv_nmos w=2u l=10u
XMU0_0B unit0_0 unit_gate vss vss sg13_hv_nmos w=2u l=10u
* group 2
XMU1_0A group1 unit_gate unit1_0 vss sg13_hv_nmos w=2u l=10u
XMU1_0B unit1_0 unit_gate vss vss sg13_hv_nmos w=2u l=10u
XMU1_1A group1 unit_gate unit1_1 vss sg13_hv_nmos w=2u l=10u
XMU1_1B unit1_1 unit_gate vss vss sg13_hv_nmos w=2u l=10u
* group 4
XMU2_0A group2 unit_gate unit2_0 vss sg13_hv_nmos w=2u l=10u
XMU2_0B unit2_0 unit_gate vss vss sg13_hv_nmos w=2u l=10u
XMU2_1A group2 unit_gate unit2_1 vss sg13_hv_nmos w=2u l=10u
XMU2_1B unit2_1 unit_gate vss vss sg13_hv_nmos w=2u l=10u
XMU2_2A group2 unit_gate unit2_2 vss sg13_hv_nmos w=2u l=10u
XMU2_2B unit2_2 unit_gate vss vss sg13_hv_nmos w=2u l=10u
XMU2_3A group2 unit_gate unit2_3 vss sg13_hv_nmos w=2u l=10u
XMU2_3B unit2_3 unit_gate vss vss sg13_hv_nmos w=2u l=10u
* group 8
XMU3_0A group3 unit_gate unit3_0 vss sg13_hv_nmos w=2u l=10u
XMU3_0B unit3_0 unit_gate vss vss sg13_hv_nmos w=2u l=10u
XMU3_1A group3 unit_gate unit3_1 vss sg13_hv_nmos w=2u l=10u
XMU3_1B unit3_1 unit_gate vss vss sg13_hv_nmos w=2u l=10u
XMU3_2A group3 unit_gate unit3_2 vss sg13_hv_nmos w=2u l=10u
XMU3_2B unit3_2 unit_gate vss vss sg13_hv_nmos w=2u l=10u
XMU3_3A group3 unit_gate unit3_3 vss sg13_hv_nmos w=2u l=10u
XMU3_3B unit3_3 unit_gate vss vss sg13_hv_nmos w=2u l=10u
XMU3_4A group3 unit_gate unit3_4 vss sg13_hv_nmos w=2u l=10u
XMU3_4B unit3_4 unit_gate vss vss sg13_hv_nmos w=2u l=10u
XMU3_5A group3 unit_gate unit3_5 vss sg13_hv_nmos w=2u l=10u
XMU3_5B unit3_5 unit_gate vss vss sg13_hv_nmos w=2u l=10u
XMU3_6A group3 unit_gate unit3_6 vss sg13_hv_nmos w=2u l=10u
XMU3_6B unit3_6 unit_gate vss vss sg13_hv_nmos w=2u l=10u
XMU3_7A group3 unit_gate unit3_7 vss sg13_hv_nmos w=2u l=10u
XMU3_7B unit3_7 unit_gate vss vss sg13_hv_nmos w=2u l=10u
* group 16
XMU4_0A group4 unit_gate unit4_0 vss sg13_hv_nmos w=2u l=10u
XMU4_0B unit4_0 unit_gate vss vss sg13_hv_nmos w=2u l=10u
XMU4_1A group4 unit_gate unit4_1 vss sg13_hv_nmos w=2u l=10u
XMU4_1B unit4_1 unit_gate vss vss sg13_hv_nmos w=2u l=10u
XMU4_2A group4 unit_gate unit4_2 vss sg13_hv_nmos w=2u l=10u
XMU4_2B unit4_2 unit_gate vss vss sg13_hv_nmos w=2u l=10u
XMU4_3A group4 unit_gate unit4_3 vss sg13_hv_nmos w=2u l=10u
XMU4_3B unit4_3 unit_gate vss vss sg13_hv_nmos w=2u l=10u
XMU4_4A group4 unit_gate unit4_4 vss sg13_hv_nmos w=2u l=10u
XMU4_4B unit4_4 unit_gate vss vss sg13_hv_nmos w=2u l=10u
XMU4_5A group4 unit_gate unit4_5 vss sg13_hv_nmos w=2u l=10u
XMU4_5B unit4_5 unit_gate vss vss sg13_hv_nmos w=2u l=10u
XMU4_6A group4 unit_gate unit4_6 vss sg13_hv_nmos w=2u l=10u
XMU4_6B unit4_6 unit_gate vss vss sg13_hv_nmos w=2u l=10u
XMU4_7A group4 unit_gate unit4_7 vss sg13_hv_nmos w=2u l=10u
XMU4_7B unit4_7 unit_gate vss vss sg13_hv_nmos w=2u l=10u
XMU4_8A group4 unit_gate unit4_8 vss sg13_hv_nmos w=2u l=10u
XMU4_8B unit4_8 unit_gate vss vss sg13_hv_nmos w=2u l=10u
XMU4_9A group4 unit_gate unit4_9 vss sg13_hv_nmos w=2u l=10u
XMU4_9B unit4_9 unit_gate vss vss sg13_hv_nmos w=2u l=10u
XMU4_10A group4 unit_gate unit4_10 vss sg13_hv_nmos w=2u l=10u
XMU4_10B unit4_10 unit_gate vss vss sg13_hv_nmos w=2u l=10u
XMU4_11A group4 unit_gate unit4_11 vss sg13_hv_nmos w=2u l=10u
XMU4_11B unit4_11 unit_gate vss vss sg13_hv_nmos w=2u l=10u
XMU4_12A group4 unit_gate unit4_12 vss sg13_hv_nmos w=2u l=10u
XMU4_12B unit4_12 unit_gate vss vss sg13_hv_nmos w=2u l=10u
XMU4_13A group4 unit_gate unit4_13 vss sg13_hv_nmos w=2u l=10u
XMU4_13B unit4_13 unit_gate vss vss sg13_hv_nmos w=2u l=10u
XMU4_14A group4 unit_gate unit4_14 vss sg13_hv_nmos w=2u l=10u
XMU4_14B unit4_14 unit_gate vss vss sg13_hv_nmos w=2u l=10u
XMU4_15A group4 unit_gate unit4_15 vss sg13_hv_nmos w=2u l=10u
XMU4_15B unit4_15 unit_gate vss vss sg13_hv_nmos w=2u l=10u

* dummy units
XMX0A vdd vss dummy0 vss sg13_hv_nmos w=2u l=10u
XMX0B dummy0 vss vss vss sg13_hv_nmos w=2u l=10u
XMX1A vdd vss dummy1 vss sg13_hv_nmos w=2u l=10u
XMX1B dummy1 vss vss vss sg13_hv_nmos w=2u l=10u
XMX2A vdd vss dummy2 vss sg13_hv_nmos w=2u l=10u
XMX2B dummy2 vss vss vss sg13_hv_nmos w=2u l=10u
XMX3A vdd vss dummy3 vss sg13_hv_nmos w=2u l=10u
XMX3B dummy3 vss vss vss sg13_hv_nmos w=2u l=10u

* antenna protection: the trim pins reach gates alone
* Off NMOS drains, as on pd (ar_bias).
XMA0 trim0 vss vss vss sg13_hv_nmos w=1u l=1u
XMA1 trim1 vss vss vss sg13_hv_nmos w=1u l=1u
XMA2 trim2 vss vss vss sg13_hv_nmos w=1u l=1u
XMA3 trim3 vss vss vss sg13_hv_nmos w=1u l=1u
XMA4 trim4 vss vss vss sg13_hv_nmos w=1u l=1u
XMA5 trim5 vss vss vss sg13_hv_nmos w=1u l=1u

* inverters
* 1/1 devices: they drive only switch gates, and leak in the pA range when off.
XMI0N trim0_bar trim0 vss vss sg13_hv_nmos w=1u l=1u
XMI0P trim0_bar trim0 vdd vdd sg13_hv_pmos w=1u l=1u
XMI1N trim1_bar trim1 vss vss sg13_hv_nmos w=1u l=1u
XMI1P trim1_bar trim1 vdd vdd sg13_hv_pmos w=1u l=1u
XMI2N trim2_bar trim2 vss vss sg13_hv_nmos w=1u l=1u
XMI2P trim2_bar trim2 vdd vdd sg13_hv_pmos w=1u l=1u
XMI3N trim3_bar trim3 vss vss sg13_hv_nmos w=1u l=1u
XMI3P trim3_bar trim3 vdd vdd sg13_hv_pmos w=1u l=1u
XMI4N trim4_bar trim4 vss vss sg13_hv_nmos w=1u l=1u
XMI4P trim4_bar trim4 vdd vdd sg13_hv_pmos w=1u l=1u
XMI5N trim5_bar trim5 vss vss sg13_hv_nmos w=1u l=1u
XMI5P trim5_bar trim5 vdd vdd sg13_hv_pmos w=1u l=1u

* magnitude switches
* A group that is off is parked on vdd, so its units keep conducting whatever the code.
XMW0B group0 trim0_bar sign_bus vdd sg13_hv_pmos w=1u l=1u
XMW0P group0 trim0 vdd vdd sg13_hv_pmos w=1u l=1u
XMW1B group1 trim1_bar sign_bus vdd sg13_hv_pmos w=1u l=1u
XMW1P group1 trim1 vdd vdd sg13_hv_pmos w=1u l=1u
XMW2B group2 trim2_bar sign_bus vdd sg13_hv_pmos w=1u l=1u
XMW2P group2 trim2 vdd vdd sg13_hv_pmos w=1u l=1u
XMW3B group3 trim3_bar sign_bus vdd sg13_hv_pmos w=1u l=1u
XMW3P group3 trim3 vdd vdd sg13_hv_pmos w=1u l=1u
XMW4B group4 trim4_bar sign_bus vdd sg13_hv_pmos w=1u l=1u
XMW4P group4 trim4 vdd vdd sg13_hv_pmos w=1u l=1u

* sign switch
XMSA sign_bus trim5_bar itrim_a vdd sg13_hv_pmos w=1u l=1u
XMSB sign_bus trim5 itrim_b vdd sg13_hv_pmos w=1u l=1u

.ends ar_trimdac
