* ------------------------------------------------------------------------------
* trim_pins.inc
* Trim code and reference pins, through their source resistance
* ------------------------------------------------------------------------------

* They ramp with the supply, so that no pin sits above it during the ramp,
* and carry 20 fF of pin and wire, as the stimulus pins do.
VTRIM0 TRIM0_src 0 pwl(0 0 0.5n {vdd*(code - 2*floor(code/2))})
VTRIM1 TRIM1_src 0 pwl(0 0 0.5n {vdd*(floor(code/2) - 2*floor(code/4))})
VTRIM2 TRIM2_src 0 pwl(0 0 0.5n {vdd*floor(code/4)})
VVREF  VREF_src  0 pwl(0 0 0.5n {vdd/2 + 0.06})
RTRIM0 TRIM0_src TRIM0 500
RTRIM1 TRIM1_src TRIM1 500
RTRIM2 TRIM2_src TRIM2 500
RVREF  VREF_src  VREF  1k
CTRIM0 TRIM0 0 20f
CTRIM1 TRIM1 0 20f
CTRIM2 TRIM2 0 20f
CVREF  VREF  0 20f
