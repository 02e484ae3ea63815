Praxel whole circuit, DC input of 0.3 V from power-down
.param amplitude=0 frequency=250k phase=0 offset=0.3
.include whole_circuit.spice
