* The cells of bench step
* ota, extracted by the project
* ota
.subckt ota inp inn outp outn
.ends ota
* tgate
.subckt tgate a b en enb vdd vss
.ends tgate
