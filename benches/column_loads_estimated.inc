* ------------------------------------------------------------------------------
* column_loads_estimated.inc
* The other 15 write columns as capacitors on pgen
* ------------------------------------------------------------------------------
* 15 times one column's input capacitance, taken at tt from the charge of a
* step on each input (WEN 1.24, IWEN 1.17, DWEN 2.11, HOLD 1.48 and HOLDB
* 0.80 fF), plus the estimated control wire of 15 fF a net.
CLIWEN  IWEN  0 33f
CLDWEN  DWEN  0 47f
CLHOLD  HOLD  0 37f
CLHOLDB HOLDB 0 27f
CLWEN   WEN   0 34f
