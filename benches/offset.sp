HOYCS offset testbench: trim comparator offset and kickback
* ------------------------------------------------------------------------------
* offset.sp
* Trim comparator offset from an input ramp, with kickback
* ------------------------------------------------------------------------------

* Each input carries 37 fF, a real bitline's load, as the replica's bitlines
* do: the capacitor is that less the comparator's input (4.67 fF) and the
* sampling gate's (3.29 fF), both from the charge of a 0 to VDD ramp at tt.
.param threshold = 0.06
.param shift     = 0
.param step      = 4m
.param cbitline  = 29.0f
.func level(k) {threshold + shift + step*(7.5 - k)}
.save v(swg) v(pass) v(inp) v(inm) v(vref) v(vdd) v(xsa.setpass) v(xsa.setfail)

* ------------------------------------------------------------------------------
* Supply and static pins
* ------------------------------------------------------------------------------
VVDD     VDD         0        pwl(0 0 0.5n {vdd})
VTRIM_EN TRIM_EN_src 0        pwl(0 0 0.5n {vdd})
VVREF    VREF_src    0        pwl(0 0 0.5n {vdd/2 + threshold})
RTRIM_EN TRIM_EN_src TRIM_EN  500
RVREF    VREF_src    VREF     1k
CTRIM_EN TRIM_EN     0        20f
CVREF    VREF        0        20f

* ------------------------------------------------------------------------------
* Replica writes, one decision every 10 ns from 4 ns
* ------------------------------------------------------------------------------
* Replica writes of a trim sequence are 10 ns apart. The first decision, at
* the ramp's first level, is not counted, so every counted one follows a
* decision as in the replica. The edges follow the replica's at tt, except
* that RWEN falls 1.4 ns after the switch gate as at ss (0.92 ns at tt), so
* the slow corner keeps its time to decide. At tt a decision slower than
* 0.92 ns (decision_ns) would read as a fail in the replica.
VRWEN  RWEN_src 0     pwl(0 0 4n 0 4.5n 0 4.55n {vdd} 7.4n {vdd} 7.45n 0 14n 0) r=4n
VSWG   SWG_src  0     pwl(0 0 4n 0 5n 0 5.05n {vdd} 6n {vdd} 6.05n 0 14n 0) r=4n
VIWEN  IWEN_src 0     pwl(0 0 4n 0 5.9n 0 5.95n {vdd} 7.45n {vdd} 7.5n 0 14n 0) r=4n
VDWEN  DWEN_src 0     pwl(0 0 4n 0 6.07n 0 6.12n {vdd} 7.45n {vdd} 7.5n 0 14n 0) r=4n
RRWEN  RWEN_src RWEN  500
RSWG   SWG_src  SWG   500
RIWEN  IWEN_src IWEN  500
RDWEN  DWEN_src DWEN  500
CRWEN  RWEN     0     20f
CSWG   SWG      0     20f
CIWEN  IWEN     0     20f
CDWEN  DWEN     0     20f

* ------------------------------------------------------------------------------
* Input ramp
* ------------------------------------------------------------------------------
* INP - INM steps down through the threshold by one step a decision, around
* VDD/2. Each input is connected to its level through 1 kohm and a
* transmission gate from 4 ns into one cycle to 1.6 ns into the next, and
* floats from then until after the decision.
VINP  INP_src 0 pwl(0 0 0.5n {vdd/2+level(0)/2}
+ 24n   {vdd/2+level(0)/2}     24.05n  {vdd/2+level(1)/2}
+ 34n   {vdd/2+level(1)/2}     34.05n  {vdd/2+level(2)/2}
+ 44n   {vdd/2+level(2)/2}     44.05n  {vdd/2+level(3)/2}
+ 54n   {vdd/2+level(3)/2}     54.05n  {vdd/2+level(4)/2}
+ 64n   {vdd/2+level(4)/2}     64.05n  {vdd/2+level(5)/2}
+ 74n   {vdd/2+level(5)/2}     74.05n  {vdd/2+level(6)/2}
+ 84n   {vdd/2+level(6)/2}     84.05n  {vdd/2+level(7)/2}
+ 94n   {vdd/2+level(7)/2}     94.05n  {vdd/2+level(8)/2}
+ 104n  {vdd/2+level(8)/2}     104.05n {vdd/2+level(9)/2}
+ 114n  {vdd/2+level(9)/2}     114.05n {vdd/2+level(10)/2}
+ 124n  {vdd/2+level(10)/2}    124.05n {vdd/2+level(11)/2}
+ 134n  {vdd/2+level(11)/2}    134.05n {vdd/2+level(12)/2}
+ 144n  {vdd/2+level(12)/2}    144.05n {vdd/2+level(13)/2}
+ 154n  {vdd/2+level(13)/2}    154.05n {vdd/2+level(14)/2}
+ 164n  {vdd/2+level(14)/2}    164.05n {vdd/2+level(15)/2}
+ )
VINM  INM_src 0 pwl(0 0 0.5n {vdd/2-level(0)/2}
+ 24n   {vdd/2-level(0)/2}     24.05n  {vdd/2-level(1)/2}
+ 34n   {vdd/2-level(1)/2}     34.05n  {vdd/2-level(2)/2}
+ 44n   {vdd/2-level(2)/2}     44.05n  {vdd/2-level(3)/2}
+ 54n   {vdd/2-level(3)/2}     54.05n  {vdd/2-level(4)/2}
+ 64n   {vdd/2-level(4)/2}     64.05n  {vdd/2-level(5)/2}
+ 74n   {vdd/2-level(5)/2}     74.05n  {vdd/2-level(6)/2}
+ 84n   {vdd/2-level(6)/2}     84.05n  {vdd/2-level(7)/2}
+ 94n   {vdd/2-level(7)/2}     94.05n  {vdd/2-level(8)/2}
+ 104n  {vdd/2-level(8)/2}     104.05n {vdd/2-level(9)/2}
+ 114n  {vdd/2-level(9)/2}     114.05n {vdd/2-level(10)/2}
+ 124n  {vdd/2-level(10)/2}    124.05n {vdd/2-level(11)/2}
+ 134n  {vdd/2-level(11)/2}    134.05n {vdd/2-level(12)/2}
+ 144n  {vdd/2-level(12)/2}    144.05n {vdd/2-level(13)/2}
+ 154n  {vdd/2-level(13)/2}    154.05n {vdd/2-level(14)/2}
+ 164n  {vdd/2-level(14)/2}    164.05n {vdd/2-level(15)/2}
+ )
VSAMPLE  SAMPLE_src  0        pwl(0 0 0.5n {vdd} 4n {vdd} 5.55n {vdd} 5.6n 0 7.95n 0 8n {vdd} 14n {vdd}) r=4n
VSAMPLEB SAMPLEB_src 0        pwl(0 0 4n 0 5.55n 0 5.6n {vdd} 7.95n {vdd} 8n 0 14n 0) r=4n
RSAMPLE  SAMPLE_src  SAMPLE   500
RSAMPLEB SAMPLEB_src SAMPLEB  500
CSAMPLE  SAMPLE      0        20f
CSAMPLEB SAMPLEB     0        20f
RINP     INP_src     INP_in   1k
RINM     INM_src     INM_in   1k
XMNINP   INP_in  SAMPLE  INP  0    sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMPINP   INP_in  SAMPLEB INP  VDD  sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMNINM   INM_in  SAMPLE  INM  0    sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMPINM   INM_in  SAMPLEB INM  VDD  sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* ------------------------------------------------------------------------------
* Comparator and loads
* ------------------------------------------------------------------------------
XSA    INP INM VREF SWG IWEN RWEN TRIM_EN DWEN PASS DWENR VDD 0 hoycs_sa
CINP   INP    0  {cbitline}
CINM   INM    0  {cbitline}
CPASS  PASS   0  20f   ; pin and wire
CDWENR DWENR  0  4f    ; replica driver enable

* ------------------------------------------------------------------------------
* Coarse and fine ramps
* ------------------------------------------------------------------------------
* The coarse ramp steps 4 mV from 30 mV above the threshold. The fine ramp
* steps 0.4 mV around the first change of the coarse one, and keeps the
* sample's mismatch.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 175n
wrdata offset_coarse.txt v(swg) v(pass) v(inp) v(inm) v(vref) v(xsa.setpass) v(xsa.setfail)

* PASS on a 10 ps grid, read 9 ns into each cycle
linearize v(pass) v(vdd)
let half = vecmax(v(vdd))/2
let first = 16
let index = 0
while index lt 16
  let sample = 2300 + 1000*index
  let decided = v(pass)[$&sample]
  if decided gt half
    if first eq 16
      let first = index
    end
  end
  let index = index + 1
end

* no change leaves the ramp centred, and the measurement refuses it
let centre = 0
if first gt 0
  if first lt 16
    let centre = 4e-3*(8 - first)
  end
end
alterparam shift=$&centre
alterparam step=0.4e-3
reset
tran 10p 175n
wrdata offset_fine.txt v(swg) v(pass) v(inp) v(inm) v(vref) v(xsa.setpass) v(xsa.setfail)
.endc
.end
