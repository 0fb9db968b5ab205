* Wiring capacitance of the extracted comparator, the sizing tool's estimate
* Written by tools/wiring_caps.py from build/extracted/comparator.spice
Cw0 CLK CLKB 7.889e-17
Cw1 CLK INN 1.6928e-16
Cw2 CLK INP 5.864e-17
Cw3 CLK OUTN 1.2e-18
Cw4 CLK OUTP 1.39e-18
Cw5 CLK VDD 1.57881e-15
Cw6 CLK VSS 1.92437e-15
Cw7 CLK fn 2.04794e-15
Cw8 CLK fp 2.01298e-15
Cw9 CLK latn 1.2815e-16
Cw10 CLK latp 1.1959e-16
Cw11 CLK ltail 1.2657e-16
Cw12 CLK tail 4.7125e-16
Cw13 CLKB OUTN 1.11e-18
Cw14 CLKB VDD 6.83e-16
Cw15 CLKB VSS 3.18e-17
Cw16 CLKB fn 4.62e-18
Cw17 CLKB fp 5.527e-17
Cw18 CLKB latn 2.2416e-16
Cw19 CLKB latp 3.0121e-16
Cw20 CLKB ltail 9.804e-17
Cw21 INN INP 2.9791e-16
Cw22 INN OUTN 4.848e-17
Cw23 INN OUTP 4.848e-17
Cw24 INN VSS 2.64739e-15
Cw25 INN fn 1.13227e-15
Cw26 INN fp 2.0716e-16
Cw27 INN latn 8.048e-17
Cw28 INN latp 8.048e-17
Cw29 INN tail 9.5305e-16
Cw30 INP OUTN 1.74e-18
Cw31 INP OUTP 1.74e-18
Cw32 INP VSS 2.44277e-15
Cw33 INP fn 1.5731e-16
Cw34 INP fp 1.085e-15
Cw35 INP latn 9.72e-18
Cw36 INP latp 9.72e-18
Cw37 INP tail 1.06663e-15
Cw38 OUTN OUTP 1.151e-17
Cw39 OUTN VDD 8.7248e-16
Cw40 OUTN VSS 1.20901e-15
Cw41 OUTN fp 1.799e-17
Cw42 OUTN latn 6.4661e-16
Cw43 OUTN latp 2.516e-17
Cw44 OUTN ltail 1.6582e-16
Cw45 OUTN tail 6.85e-18
Cw46 OUTP VDD 8.7282e-16
Cw47 OUTP VSS 1.20998e-15
Cw48 OUTP fn 1.799e-17
Cw49 OUTP latn 2.255e-17
Cw50 OUTP latp 6.4704e-16
Cw51 OUTP ltail 1.6582e-16
Cw52 OUTP tail 6.85e-18
Cw53 VDD VSS 3.76493e-14
Cw54 VDD fn 1.78463e-15
Cw55 VDD fp 1.79581e-15
Cw56 VDD latn 1.81218e-15
Cw57 VDD latp 1.82157e-15
Cw58 VDD ltail 1.69901e-15
Cw59 VSS fn 2.84142e-15
Cw60 VSS fp 2.95176e-15
Cw61 VSS latn 3.17749e-15
Cw62 VSS latp 3.19835e-15
Cw63 VSS tail 4.45826e-15
Cw64 fn fp 6.9644e-16
Cw65 fn latn 3.0595e-16
Cw66 fn latp 2.24648e-15
Cw67 fn ltail 9.741e-17
Cw68 fn tail 3.93326e-15
Cw69 fp latn 2.32317e-15
Cw70 fp latp 2.1057e-16
Cw71 fp ltail 8.491e-17
Cw72 fp tail 3.75073e-15
Cw73 latn latp 2.20924e-15
Cw74 latn ltail 9.2772e-16
Cw75 latn tail 3.04e-18
Cw76 latp ltail 9.1787e-16
Cw77 latp tail 3.04e-18
