* ------------------------------------------------------------------------------
* column_loads_estimated.inc
* The other 15 write columns as capacitors on pgen
* ------------------------------------------------------------------------------
* 15 times one column's input capacitance, taken at tt from the charge of a
* step on each input with the column idle in sharing mode (WEN 2.13, IWEN 1.34
* and DWEN 1.62 fF), plus the estimated control wire of 15 fF a net.
CLIWEN  IWEN  0 35f
CLDWEN  DWEN  0 39f
CLWEN   WEN   0 47f
