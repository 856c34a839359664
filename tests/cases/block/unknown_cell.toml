[library]
cells = ["mcml_buf_1", "mcml_nand9_1"]
