Design notes
============

Each note records a design or build failure met while the blocks were designed, with its cause and the fix that was made.

Coil end capacitance in farads per henry
----------------------------------------

The first coil model gave each end a capacitance of 2 fF plus 10 times the inductance, so a 150 pH coil put 1.5 nF on each node. The cell's transconductance at 1 GHz read 14 mS instead of 34 mS, because the collector current flowed into that capacitance. The end capacitance is now 2 fF plus 10 fF per nH (10 uF per henry).

Netlists made with the wrong kit's xschemrc
-------------------------------------------

The machine's environment sets PDK to another kit, and the Makefile took PDK from the environment. xschem then read that kit's xschemrc, found none of the SG13G2 symbols, and wrote a subcircuit of comments ("IS MISSING"), which make kept. The Makefile now fixes PDK to ihp-sg13g2, deletes a target whose recipe fails, and refuses a netlist that contains a missing symbol.
