[library]
cells = ["mcml_buf_1", "mcml_ring_osc"]

[[cell]]
name = "mcml_ring_osc"
row = false
