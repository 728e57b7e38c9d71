[library]
cells = ["tap", "inv_4", "fill_1"]
