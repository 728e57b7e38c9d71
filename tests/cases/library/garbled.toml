[library]
cells = ["inv_4", "buf_8"
