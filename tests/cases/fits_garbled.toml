kit = "sky130"
[nmos."2".tt_27
vt = 0.7
