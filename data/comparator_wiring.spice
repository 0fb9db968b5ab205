* Wiring capacitance of the extracted comparator, the sizing tool's estimate
* Written by tools/wiring_caps.py from build/extracted/comparator.spice
Cw0 CLK CLKB 7.886e-17
Cw1 CLK INN 1.9962e-16
Cw2 CLK INP 5.876e-17
Cw3 CLK OUTN 1.21e-18
Cw4 CLK OUTP 1.39e-18
Cw5 CLK VDD 1.33841e-15
Cw6 CLK VSS 1.84774e-15
Cw7 CLK fn 2.10342e-15
Cw8 CLK fp 2.05927e-15
Cw9 CLK latn 1.2905e-16
Cw10 CLK latp 1.207e-16
Cw11 CLK ltail 1.2657e-16
Cw12 CLK tail 5.2063e-16
Cw13 CLKB OUTN 1.11e-18
Cw14 CLKB VDD 6.8711e-16
Cw15 CLKB VSS 3.18e-17
Cw16 CLKB fn 4.59e-18
Cw17 CLKB fp 5.525e-17
Cw18 CLKB latn 2.2627e-16
Cw19 CLKB latp 2.9312e-16
Cw20 CLKB ltail 9.783e-17
Cw21 INN INP 3.0006e-16
Cw22 INN OUTN 4.848e-17
Cw23 INN OUTP 4.848e-17
Cw24 INN VSS 2.64408e-15
Cw25 INN fn 1.44655e-15
Cw26 INN fp 2.3715e-16
Cw27 INN latn 8.048e-17
Cw28 INN latp 8.048e-17
Cw29 INN tail 1.23723e-15
Cw30 INP OUTN 1.74e-18
Cw31 INP OUTP 1.74e-18
Cw32 INP VSS 2.53332e-15
Cw33 INP fn 1.822e-16
Cw34 INP fp 1.3925e-15
Cw35 INP latn 9.72e-18
Cw36 INP latp 9.72e-18
Cw37 INP tail 1.2764e-15
Cw38 OUTN OUTP 1.153e-17
Cw39 OUTN VDD 8.7174e-16
Cw40 OUTN VSS 1.20911e-15
Cw41 OUTN fp 1.801e-17
Cw42 OUTN latn 6.5089e-16
Cw43 OUTN latp 2.516e-17
Cw44 OUTN ltail 1.6582e-16
Cw45 OUTN tail 6.85e-18
Cw46 OUTP VDD 8.7208e-16
Cw47 OUTP VSS 1.21007e-15
Cw48 OUTP fn 1.801e-17
Cw49 OUTP latn 2.255e-17
Cw50 OUTP latp 6.5133e-16
Cw51 OUTP ltail 1.6582e-16
Cw52 OUTP tail 6.85e-18
Cw53 VDD VSS 3.23446e-14
Cw54 VDD fn 1.13834e-15
Cw55 VDD fp 1.14918e-15
Cw56 VDD latn 1.87498e-15
Cw57 VDD latp 1.88387e-15
Cw58 VDD ltail 1.62028e-15
Cw59 VSS fn 2.897e-15
Cw60 VSS fp 3.00655e-15
Cw61 VSS latn 3.17577e-15
Cw62 VSS latp 3.19368e-15
Cw63 VSS tail 5.13666e-15
Cw64 fn fp 6.2564e-16
Cw65 fn latn 2.7957e-16
Cw66 fn latp 2.27098e-15
Cw67 fn ltail 8.274e-17
Cw68 fn tail 4.71412e-15
Cw69 fp latn 2.34755e-15
Cw70 fp latp 1.8443e-16
Cw71 fp ltail 7.027e-17
Cw72 fp tail 4.53159e-15
Cw73 latn latp 2.0699e-15
Cw74 latn ltail 1.20173e-15
Cw75 latn tail 3.04e-18
Cw76 latp ltail 1.19275e-15
Cw77 latp tail 3.04e-18
