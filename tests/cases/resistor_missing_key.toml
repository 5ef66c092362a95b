[[resistor]]
name = "res_no_segments"
squares = 20
