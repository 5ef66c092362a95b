[[resistor]]
name = "res_one_square_a_segment_short"
squares = 2
segments = 3
