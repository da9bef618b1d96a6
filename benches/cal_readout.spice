* CODE READOUT
* The locked code in volts on its own node, each bit against half the supply, for one meas a reading. It
* loads nothing and is no part of the circuit. Include it after the DUT line: ahead of the DUT, its nodes
* were numbered before the circuit's and the transient took other steps (4270 points against 4267, cal at tt).
bcode trim_code 0 v = 32*(v(trim5) > v(half)) + 16*(v(trim4) > v(half)) + 8*(v(trim3) > v(half)) +
+ 4*(v(trim2) > v(half)) + 2*(v(trim1) > v(half)) + (v(trim0) > v(half))
