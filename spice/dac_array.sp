.include dac_cell.sp

.subckt dac_array OUTP OUTN SW0 SW1 SW2 SW3 SW4 SW5 SW6 SWB0 SWB1 SWB2 SWB3 SWB4 SWB5 SWB6 VB AVSS

* UNIT CELLS
Xcell0 OUTP OUTN SW0 SWB0 VB AVSS dac_cell
Xcell1 OUTP OUTN SW1 SWB1 VB AVSS dac_cell
Xcell2 OUTP OUTN SW2 SWB2 VB AVSS dac_cell
Xcell3 OUTP OUTN SW3 SWB3 VB AVSS dac_cell
Xcell4 OUTP OUTN SW4 SWB4 VB AVSS dac_cell
Xcell5 OUTP OUTN SW5 SWB5 VB AVSS dac_cell
Xcell6 OUTP OUTN SW6 SWB6 VB AVSS dac_cell

* END DUMMIES
Xdummy0 AVSS AVSS AVSS AVSS AVSS AVSS dac_cell
Xdummy1 AVSS AVSS AVSS AVSS AVSS AVSS dac_cell
.ends dac_array
