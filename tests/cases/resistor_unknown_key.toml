[[resistor]]
name = "res_with_width"
squares = 20
segments = 2
width = 0.69
