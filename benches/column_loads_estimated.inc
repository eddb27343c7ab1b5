* ------------------------------------------------------------------------------
* column_loads_estimated.inc
* The other 15 write columns as capacitors on the shared nets
* ------------------------------------------------------------------------------
* 15 columns' pins and 1 fF of wire for each of the 16 columns and the replica.
* The pins are the charge of a 0 to VDD step into one idle column at tt:
* SHR 1.13, DWEN 2.37, DOPEN 0.51 and WPREB 0.9 fF. IWEN reaches only the
* comparator.
CLSHR   SHR   0 34f
CLDWEN  DWEN  0 53f
CLDOPEN DOPEN 0 24f
CLWPREB WPREB 0 30f
CLIWEN  IWEN  0 3f
