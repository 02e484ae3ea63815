Praxel whole circuit, 250 kHz sine at -3 dBFS from power-down
.param amplitude={0.6*pow(10, -3/20)} frequency=250k phase=0 offset=0
.include whole_circuit.spice
