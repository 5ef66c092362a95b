[[resistor]]
name = "r1"
