[library]
cells = ["inv_4", 4]
