[[row]
name = "row_broken"
device = "nfet_01v8"
