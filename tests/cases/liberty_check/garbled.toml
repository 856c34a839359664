# a configuration that is not TOML
[library
cells = ["mcml_buf_1"]
