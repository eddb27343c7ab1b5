* ----------------------------------------------------------------------------
* hoycs_decoder.spice
* Four-to-sixteen static wordline decoder with enable
* ----------------------------------------------------------------------------

.subckt hoycs_decoder A0 A1 A2 A3 EN
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDD VSS

* ----------------------------------------------------------------------------
* Address complements
* ----------------------------------------------------------------------------
* Small first inverter: each address pin is the only load of its latch
XA0BP     A0B    A0     VDD    VDD  sg13_lv_pmos w=0.60u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XA0BN     A0B    A0     VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XA0TP     A0T    A0B    VDD    VDD  sg13_lv_pmos w=0.60u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XA0TN     A0T    A0B    VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XA1BP     A1B    A1     VDD    VDD  sg13_lv_pmos w=0.60u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XA1BN     A1B    A1     VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XA1TP     A1T    A1B    VDD    VDD  sg13_lv_pmos w=0.60u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XA1TN     A1T    A1B    VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XA2BP     A2B    A2     VDD    VDD  sg13_lv_pmos w=0.60u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XA2BN     A2B    A2     VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XA2TP     A2T    A2B    VDD    VDD  sg13_lv_pmos w=0.60u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XA2TN     A2T    A2B    VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XA3BP     A3B    A3     VDD    VDD  sg13_lv_pmos w=0.60u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XA3BN     A3B    A3     VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XA3TP     A3T    A3B    VDD    VDD  sg13_lv_pmos w=0.60u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XA3TN     A3T    A3B    VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* ----------------------------------------------------------------------------
* Predecode, active-low lines
* ----------------------------------------------------------------------------
* NAND2 per line, each line drives four row NOR2 inputs
* L0B to L3B from A1 A0
XL0PH     L0B    A1B    VDD    VDD  sg13_lv_pmos w=0.40u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XL0PL     L0B    A0B    VDD    VDD  sg13_lv_pmos w=0.40u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XL0NH     L0B    A1B    L0M    VSS  sg13_lv_nmos w=0.60u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XL0NL     L0M    A0B    VSS    VSS  sg13_lv_nmos w=0.60u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XL1PH     L1B    A1B    VDD    VDD  sg13_lv_pmos w=0.40u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XL1PL     L1B    A0T    VDD    VDD  sg13_lv_pmos w=0.40u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XL1NH     L1B    A1B    L1M    VSS  sg13_lv_nmos w=0.60u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XL1NL     L1M    A0T    VSS    VSS  sg13_lv_nmos w=0.60u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XL2PH     L2B    A1T    VDD    VDD  sg13_lv_pmos w=0.40u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XL2PL     L2B    A0B    VDD    VDD  sg13_lv_pmos w=0.40u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XL2NH     L2B    A1T    L2M    VSS  sg13_lv_nmos w=0.60u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XL2NL     L2M    A0B    VSS    VSS  sg13_lv_nmos w=0.60u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XL3PH     L3B    A1T    VDD    VDD  sg13_lv_pmos w=0.40u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XL3PL     L3B    A0T    VDD    VDD  sg13_lv_pmos w=0.40u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XL3NH     L3B    A1T    L3M    VSS  sg13_lv_nmos w=0.60u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XL3NL     L3M    A0T    VSS    VSS  sg13_lv_nmos w=0.60u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* H0B to H3B from A3 A2
XH0PH     H0B    A3B    VDD    VDD  sg13_lv_pmos w=0.40u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XH0PL     H0B    A2B    VDD    VDD  sg13_lv_pmos w=0.40u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XH0NH     H0B    A3B    H0M    VSS  sg13_lv_nmos w=0.60u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XH0NL     H0M    A2B    VSS    VSS  sg13_lv_nmos w=0.60u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XH1PH     H1B    A3B    VDD    VDD  sg13_lv_pmos w=0.40u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XH1PL     H1B    A2T    VDD    VDD  sg13_lv_pmos w=0.40u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XH1NH     H1B    A3B    H1M    VSS  sg13_lv_nmos w=0.60u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XH1NL     H1M    A2T    VSS    VSS  sg13_lv_nmos w=0.60u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XH2PH     H2B    A3T    VDD    VDD  sg13_lv_pmos w=0.40u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XH2PL     H2B    A2B    VDD    VDD  sg13_lv_pmos w=0.40u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XH2NH     H2B    A3T    H2M    VSS  sg13_lv_nmos w=0.60u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XH2NL     H2M    A2B    VSS    VSS  sg13_lv_nmos w=0.60u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XH3PH     H3B    A3T    VDD    VDD  sg13_lv_pmos w=0.40u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XH3PL     H3B    A2T    VDD    VDD  sg13_lv_pmos w=0.40u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XH3NH     H3B    A3T    H3M    VSS  sg13_lv_nmos w=0.60u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XH3NL     H3M    A2T    VSS    VSS  sg13_lv_nmos w=0.60u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* ----------------------------------------------------------------------------
* Rows
* ----------------------------------------------------------------------------
* SEL is the NOR of the two predecode lines and settles before EN rises.
* EN is on the NMOS next to WLB, so the SEL device below it has already
* discharged the stack node. The EN device is wide for the EN-to-WL budget
* and the driver is skewed for a fast rising wordline into 20 fF.
* Row 0
XR0SPH    R0P    H0B    VDD    VDD  sg13_lv_pmos w=0.80u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XR0SPL    SEL0   L0B    R0P    VDD  sg13_lv_pmos w=0.80u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XR0SNH    SEL0   H0B    VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR0SNL    SEL0   L0B    VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR0PE     WL0B   EN     VDD    VDD  sg13_lv_pmos w=0.50u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XR0PS     WL0B   SEL0   VDD    VDD  sg13_lv_pmos w=0.40u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XR0NE     WL0B   EN     R0N    VSS  sg13_lv_nmos w=1.20u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XR0NS     R0N    SEL0   VSS    VSS  sg13_lv_nmos w=1.80u l=0.13u ad=0.612p as=0.612p pd=4.28u ps=4.28u
XR0DP     WL0    WL0B   VDD    VDD  sg13_lv_pmos w=3.50u l=0.13u ad=1.19p as=1.19p pd=7.68u ps=7.68u
XR0DN     WL0    WL0B   VSS    VSS  sg13_lv_nmos w=1.00u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* Row 1
XR1SPH    R1P    H0B    VDD    VDD  sg13_lv_pmos w=0.80u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XR1SPL    SEL1   L1B    R1P    VDD  sg13_lv_pmos w=0.80u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XR1SNH    SEL1   H0B    VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR1SNL    SEL1   L1B    VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR1PE     WL1B   EN     VDD    VDD  sg13_lv_pmos w=0.50u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XR1PS     WL1B   SEL1   VDD    VDD  sg13_lv_pmos w=0.40u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XR1NE     WL1B   EN     R1N    VSS  sg13_lv_nmos w=1.20u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XR1NS     R1N    SEL1   VSS    VSS  sg13_lv_nmos w=1.80u l=0.13u ad=0.612p as=0.612p pd=4.28u ps=4.28u
XR1DP     WL1    WL1B   VDD    VDD  sg13_lv_pmos w=3.50u l=0.13u ad=1.19p as=1.19p pd=7.68u ps=7.68u
XR1DN     WL1    WL1B   VSS    VSS  sg13_lv_nmos w=1.00u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* Row 2
XR2SPH    R2P    H0B    VDD    VDD  sg13_lv_pmos w=0.80u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XR2SPL    SEL2   L2B    R2P    VDD  sg13_lv_pmos w=0.80u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XR2SNH    SEL2   H0B    VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR2SNL    SEL2   L2B    VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR2PE     WL2B   EN     VDD    VDD  sg13_lv_pmos w=0.50u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XR2PS     WL2B   SEL2   VDD    VDD  sg13_lv_pmos w=0.40u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XR2NE     WL2B   EN     R2N    VSS  sg13_lv_nmos w=1.20u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XR2NS     R2N    SEL2   VSS    VSS  sg13_lv_nmos w=1.80u l=0.13u ad=0.612p as=0.612p pd=4.28u ps=4.28u
XR2DP     WL2    WL2B   VDD    VDD  sg13_lv_pmos w=3.50u l=0.13u ad=1.19p as=1.19p pd=7.68u ps=7.68u
XR2DN     WL2    WL2B   VSS    VSS  sg13_lv_nmos w=1.00u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* Row 3
XR3SPH    R3P    H0B    VDD    VDD  sg13_lv_pmos w=0.80u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XR3SPL    SEL3   L3B    R3P    VDD  sg13_lv_pmos w=0.80u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XR3SNH    SEL3   H0B    VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR3SNL    SEL3   L3B    VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR3PE     WL3B   EN     VDD    VDD  sg13_lv_pmos w=0.50u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XR3PS     WL3B   SEL3   VDD    VDD  sg13_lv_pmos w=0.40u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XR3NE     WL3B   EN     R3N    VSS  sg13_lv_nmos w=1.20u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XR3NS     R3N    SEL3   VSS    VSS  sg13_lv_nmos w=1.80u l=0.13u ad=0.612p as=0.612p pd=4.28u ps=4.28u
XR3DP     WL3    WL3B   VDD    VDD  sg13_lv_pmos w=3.50u l=0.13u ad=1.19p as=1.19p pd=7.68u ps=7.68u
XR3DN     WL3    WL3B   VSS    VSS  sg13_lv_nmos w=1.00u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* Row 4
XR4SPH    R4P    H1B    VDD    VDD  sg13_lv_pmos w=0.80u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XR4SPL    SEL4   L0B    R4P    VDD  sg13_lv_pmos w=0.80u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XR4SNH    SEL4   H1B    VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR4SNL    SEL4   L0B    VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR4PE     WL4B   EN     VDD    VDD  sg13_lv_pmos w=0.50u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XR4PS     WL4B   SEL4   VDD    VDD  sg13_lv_pmos w=0.40u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XR4NE     WL4B   EN     R4N    VSS  sg13_lv_nmos w=1.20u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XR4NS     R4N    SEL4   VSS    VSS  sg13_lv_nmos w=1.80u l=0.13u ad=0.612p as=0.612p pd=4.28u ps=4.28u
XR4DP     WL4    WL4B   VDD    VDD  sg13_lv_pmos w=3.50u l=0.13u ad=1.19p as=1.19p pd=7.68u ps=7.68u
XR4DN     WL4    WL4B   VSS    VSS  sg13_lv_nmos w=1.00u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* Row 5
XR5SPH    R5P    H1B    VDD    VDD  sg13_lv_pmos w=0.80u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XR5SPL    SEL5   L1B    R5P    VDD  sg13_lv_pmos w=0.80u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XR5SNH    SEL5   H1B    VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR5SNL    SEL5   L1B    VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR5PE     WL5B   EN     VDD    VDD  sg13_lv_pmos w=0.50u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XR5PS     WL5B   SEL5   VDD    VDD  sg13_lv_pmos w=0.40u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XR5NE     WL5B   EN     R5N    VSS  sg13_lv_nmos w=1.20u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XR5NS     R5N    SEL5   VSS    VSS  sg13_lv_nmos w=1.80u l=0.13u ad=0.612p as=0.612p pd=4.28u ps=4.28u
XR5DP     WL5    WL5B   VDD    VDD  sg13_lv_pmos w=3.50u l=0.13u ad=1.19p as=1.19p pd=7.68u ps=7.68u
XR5DN     WL5    WL5B   VSS    VSS  sg13_lv_nmos w=1.00u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* Row 6
XR6SPH    R6P    H1B    VDD    VDD  sg13_lv_pmos w=0.80u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XR6SPL    SEL6   L2B    R6P    VDD  sg13_lv_pmos w=0.80u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XR6SNH    SEL6   H1B    VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR6SNL    SEL6   L2B    VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR6PE     WL6B   EN     VDD    VDD  sg13_lv_pmos w=0.50u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XR6PS     WL6B   SEL6   VDD    VDD  sg13_lv_pmos w=0.40u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XR6NE     WL6B   EN     R6N    VSS  sg13_lv_nmos w=1.20u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XR6NS     R6N    SEL6   VSS    VSS  sg13_lv_nmos w=1.80u l=0.13u ad=0.612p as=0.612p pd=4.28u ps=4.28u
XR6DP     WL6    WL6B   VDD    VDD  sg13_lv_pmos w=3.50u l=0.13u ad=1.19p as=1.19p pd=7.68u ps=7.68u
XR6DN     WL6    WL6B   VSS    VSS  sg13_lv_nmos w=1.00u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* Row 7
XR7SPH    R7P    H1B    VDD    VDD  sg13_lv_pmos w=0.80u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XR7SPL    SEL7   L3B    R7P    VDD  sg13_lv_pmos w=0.80u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XR7SNH    SEL7   H1B    VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR7SNL    SEL7   L3B    VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR7PE     WL7B   EN     VDD    VDD  sg13_lv_pmos w=0.50u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XR7PS     WL7B   SEL7   VDD    VDD  sg13_lv_pmos w=0.40u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XR7NE     WL7B   EN     R7N    VSS  sg13_lv_nmos w=1.20u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XR7NS     R7N    SEL7   VSS    VSS  sg13_lv_nmos w=1.80u l=0.13u ad=0.612p as=0.612p pd=4.28u ps=4.28u
XR7DP     WL7    WL7B   VDD    VDD  sg13_lv_pmos w=3.50u l=0.13u ad=1.19p as=1.19p pd=7.68u ps=7.68u
XR7DN     WL7    WL7B   VSS    VSS  sg13_lv_nmos w=1.00u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* Row 8
XR8SPH    R8P    H2B    VDD    VDD  sg13_lv_pmos w=0.80u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XR8SPL    SEL8   L0B    R8P    VDD  sg13_lv_pmos w=0.80u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XR8SNH    SEL8   H2B    VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR8SNL    SEL8   L0B    VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR8PE     WL8B   EN     VDD    VDD  sg13_lv_pmos w=0.50u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XR8PS     WL8B   SEL8   VDD    VDD  sg13_lv_pmos w=0.40u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XR8NE     WL8B   EN     R8N    VSS  sg13_lv_nmos w=1.20u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XR8NS     R8N    SEL8   VSS    VSS  sg13_lv_nmos w=1.80u l=0.13u ad=0.612p as=0.612p pd=4.28u ps=4.28u
XR8DP     WL8    WL8B   VDD    VDD  sg13_lv_pmos w=3.50u l=0.13u ad=1.19p as=1.19p pd=7.68u ps=7.68u
XR8DN     WL8    WL8B   VSS    VSS  sg13_lv_nmos w=1.00u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* Row 9
XR9SPH    R9P    H2B    VDD    VDD  sg13_lv_pmos w=0.80u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XR9SPL    SEL9   L1B    R9P    VDD  sg13_lv_pmos w=0.80u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XR9SNH    SEL9   H2B    VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR9SNL    SEL9   L1B    VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR9PE     WL9B   EN     VDD    VDD  sg13_lv_pmos w=0.50u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XR9PS     WL9B   SEL9   VDD    VDD  sg13_lv_pmos w=0.40u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XR9NE     WL9B   EN     R9N    VSS  sg13_lv_nmos w=1.20u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XR9NS     R9N    SEL9   VSS    VSS  sg13_lv_nmos w=1.80u l=0.13u ad=0.612p as=0.612p pd=4.28u ps=4.28u
XR9DP     WL9    WL9B   VDD    VDD  sg13_lv_pmos w=3.50u l=0.13u ad=1.19p as=1.19p pd=7.68u ps=7.68u
XR9DN     WL9    WL9B   VSS    VSS  sg13_lv_nmos w=1.00u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* Row 10
XR10SPH   R10P   H2B    VDD    VDD  sg13_lv_pmos w=0.80u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XR10SPL   SEL10  L2B    R10P   VDD  sg13_lv_pmos w=0.80u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XR10SNH   SEL10  H2B    VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR10SNL   SEL10  L2B    VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR10PE    WL10B  EN     VDD    VDD  sg13_lv_pmos w=0.50u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XR10PS    WL10B  SEL10  VDD    VDD  sg13_lv_pmos w=0.40u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XR10NE    WL10B  EN     R10N   VSS  sg13_lv_nmos w=1.20u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XR10NS    R10N   SEL10  VSS    VSS  sg13_lv_nmos w=1.80u l=0.13u ad=0.612p as=0.612p pd=4.28u ps=4.28u
XR10DP    WL10   WL10B  VDD    VDD  sg13_lv_pmos w=3.50u l=0.13u ad=1.19p as=1.19p pd=7.68u ps=7.68u
XR10DN    WL10   WL10B  VSS    VSS  sg13_lv_nmos w=1.00u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* Row 11
XR11SPH   R11P   H2B    VDD    VDD  sg13_lv_pmos w=0.80u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XR11SPL   SEL11  L3B    R11P   VDD  sg13_lv_pmos w=0.80u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XR11SNH   SEL11  H2B    VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR11SNL   SEL11  L3B    VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR11PE    WL11B  EN     VDD    VDD  sg13_lv_pmos w=0.50u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XR11PS    WL11B  SEL11  VDD    VDD  sg13_lv_pmos w=0.40u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XR11NE    WL11B  EN     R11N   VSS  sg13_lv_nmos w=1.20u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XR11NS    R11N   SEL11  VSS    VSS  sg13_lv_nmos w=1.80u l=0.13u ad=0.612p as=0.612p pd=4.28u ps=4.28u
XR11DP    WL11   WL11B  VDD    VDD  sg13_lv_pmos w=3.50u l=0.13u ad=1.19p as=1.19p pd=7.68u ps=7.68u
XR11DN    WL11   WL11B  VSS    VSS  sg13_lv_nmos w=1.00u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* Row 12
XR12SPH   R12P   H3B    VDD    VDD  sg13_lv_pmos w=0.80u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XR12SPL   SEL12  L0B    R12P   VDD  sg13_lv_pmos w=0.80u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XR12SNH   SEL12  H3B    VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR12SNL   SEL12  L0B    VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR12PE    WL12B  EN     VDD    VDD  sg13_lv_pmos w=0.50u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XR12PS    WL12B  SEL12  VDD    VDD  sg13_lv_pmos w=0.40u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XR12NE    WL12B  EN     R12N   VSS  sg13_lv_nmos w=1.20u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XR12NS    R12N   SEL12  VSS    VSS  sg13_lv_nmos w=1.80u l=0.13u ad=0.612p as=0.612p pd=4.28u ps=4.28u
XR12DP    WL12   WL12B  VDD    VDD  sg13_lv_pmos w=3.50u l=0.13u ad=1.19p as=1.19p pd=7.68u ps=7.68u
XR12DN    WL12   WL12B  VSS    VSS  sg13_lv_nmos w=1.00u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* Row 13
XR13SPH   R13P   H3B    VDD    VDD  sg13_lv_pmos w=0.80u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XR13SPL   SEL13  L1B    R13P   VDD  sg13_lv_pmos w=0.80u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XR13SNH   SEL13  H3B    VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR13SNL   SEL13  L1B    VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR13PE    WL13B  EN     VDD    VDD  sg13_lv_pmos w=0.50u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XR13PS    WL13B  SEL13  VDD    VDD  sg13_lv_pmos w=0.40u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XR13NE    WL13B  EN     R13N   VSS  sg13_lv_nmos w=1.20u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XR13NS    R13N   SEL13  VSS    VSS  sg13_lv_nmos w=1.80u l=0.13u ad=0.612p as=0.612p pd=4.28u ps=4.28u
XR13DP    WL13   WL13B  VDD    VDD  sg13_lv_pmos w=3.50u l=0.13u ad=1.19p as=1.19p pd=7.68u ps=7.68u
XR13DN    WL13   WL13B  VSS    VSS  sg13_lv_nmos w=1.00u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* Row 14
XR14SPH   R14P   H3B    VDD    VDD  sg13_lv_pmos w=0.80u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XR14SPL   SEL14  L2B    R14P   VDD  sg13_lv_pmos w=0.80u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XR14SNH   SEL14  H3B    VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR14SNL   SEL14  L2B    VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR14PE    WL14B  EN     VDD    VDD  sg13_lv_pmos w=0.50u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XR14PS    WL14B  SEL14  VDD    VDD  sg13_lv_pmos w=0.40u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XR14NE    WL14B  EN     R14N   VSS  sg13_lv_nmos w=1.20u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XR14NS    R14N   SEL14  VSS    VSS  sg13_lv_nmos w=1.80u l=0.13u ad=0.612p as=0.612p pd=4.28u ps=4.28u
XR14DP    WL14   WL14B  VDD    VDD  sg13_lv_pmos w=3.50u l=0.13u ad=1.19p as=1.19p pd=7.68u ps=7.68u
XR14DN    WL14   WL14B  VSS    VSS  sg13_lv_nmos w=1.00u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* Row 15
XR15SPH   R15P   H3B    VDD    VDD  sg13_lv_pmos w=0.80u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XR15SPL   SEL15  L3B    R15P   VDD  sg13_lv_pmos w=0.80u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XR15SNH   SEL15  H3B    VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR15SNL   SEL15  L3B    VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR15PE    WL15B  EN     VDD    VDD  sg13_lv_pmos w=0.50u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XR15PS    WL15B  SEL15  VDD    VDD  sg13_lv_pmos w=0.40u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XR15NE    WL15B  EN     R15N   VSS  sg13_lv_nmos w=1.20u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XR15NS    R15N   SEL15  VSS    VSS  sg13_lv_nmos w=1.80u l=0.13u ad=0.612p as=0.612p pd=4.28u ps=4.28u
XR15DP    WL15   WL15B  VDD    VDD  sg13_lv_pmos w=3.50u l=0.13u ad=1.19p as=1.19p pd=7.68u ps=7.68u
XR15DN    WL15   WL15B  VSS    VSS  sg13_lv_nmos w=1.00u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

.ends hoycs_decoder
