[[resistor]]
name = "res_text_squares"
squares = "twenty"
segments = 2
