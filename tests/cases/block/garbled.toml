[library
cells = ["mcml_buf_1"]
