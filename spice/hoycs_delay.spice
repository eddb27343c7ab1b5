* ----------------------------------------------------------------------------
* hoycs_delay.spice
* Trimmed current-starved stage of the sharing window
* ----------------------------------------------------------------------------

.subckt hoycs_delay IN OUT TRIM0 TRIM1 TRIM2 VBN VDD VSS

* Ramp node
XMP1   ramp      IN        VDD       VDD       sg13_lv_pmos w=0.5u  l=0.13u ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u   ; precharge, resets OUT in about 80 ps at tt
XMN1   ramp      IN        sink      VSS       sg13_lv_nmos w=0.6u  l=0.13u ad=0.204p as=0.204p pd=1.88u  ps=1.88u   ; enable on the drain side, so every leg keeps its source at VSS
XMN2   VSS       ramp      VSS       VSS       sg13_lv_nmos w=0.3u  l=0.3u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u   ; ramp capacitance
XMP2   ramp      trim0b    trimcap   VDD       sg13_lv_pmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u  ps=1.28u   ; TRIM0 adds 0.41 of the ramp capacitance
XMN3   VSS       trimcap   VSS       VSS       sg13_lv_nmos w=0.3u  l=0.3u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u

* Starving legs
* The legs are built like the sharing switch (L 0.13u) and biased at VBN = 5/9 VDD.
* Their width was doubled with the 2 um switch, which needs half the window.
XMN4   sink      VBN       VSS       VSS       sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u  ps=1.28u   ; unit leg 0.3u, always on
XMN5   legb      VBN       VSS       VSS       sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u  ps=1.28u   ; one unit, on while TRIM1 is low
XMN6   legc      VBN       VSS       VSS       sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u  ps=1.28u   ; three units, on while TRIM2 is low
XMN7   legc      VBN       VSS       VSS       sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMN8   legc      VBN       VSS       VSS       sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMN9   legbc     VBN       VSS       VSS       sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u  ps=1.28u   ; three units, on while TRIM1 and TRIM2 are low
XMN10  legbc     VBN       VSS       VSS       sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMN11  legbc     VBN       VSS       VSS       sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u  ps=1.28u

* Leg switches
* TRIM1 halves and TRIM2 quarters the leg current, and TRIM0 adds 0.41 of the ramp
* capacitance, so each code step lengthens the starved delay by about 1.41.
XMN12  sink      trim1b    legb      VSS       sg13_lv_nmos w=0.6u  l=0.13u ad=0.204p as=0.204p pd=1.88u  ps=1.88u   ; sized so the legs stay saturated
XMN13  sink      trim2b    legc      VSS       sg13_lv_nmos w=1.2u  l=0.13u ad=0.408p as=0.408p pd=3.08u  ps=3.08u
XMN14  sink      trim2b    legbcmid  VSS       sg13_lv_nmos w=1.2u  l=0.13u ad=0.408p as=0.408p pd=3.08u  ps=3.08u
XMN15  legbcmid  trim1b    legbc     VSS       sg13_lv_nmos w=1.2u  l=0.13u ad=0.408p as=0.408p pd=3.08u  ps=3.08u

* Detector
XMN16  OUT       ramp      VSS       VSS       sg13_lv_nmos w=0.4u  l=0.13u ad=0.136p as=0.136p pd=1.48u  ps=1.48u   ; ramp falls slowly, so the trip point is left near VDD/2
XMP3   OUT       ramp      VDD       VDD       sg13_lv_pmos w=0.6u  l=0.13u ad=0.204p as=0.204p pd=1.88u  ps=1.88u

* Static code inverters
XMN17  trim0b    TRIM0     VSS       VSS       sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u  ps=0.98u   ; static, minimum size
XMP4   trim0b    TRIM0     VDD       VDD       sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u  ps=0.98u
XMN18  trim1b    TRIM1     VSS       VSS       sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u  ps=0.98u
XMP5   trim1b    TRIM1     VDD       VDD       sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u  ps=0.98u
XMN19  trim2b    TRIM2     VSS       VSS       sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u  ps=0.98u
XMP6   trim2b    TRIM2     VDD       VDD       sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u  ps=0.98u

.ends hoycs_delay
