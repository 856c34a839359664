include = "tests/cases/characterise/good.toml"

[[corner]]
name = "typ_1p20V_25C"
lib = ["lib/typ.lib"]

[library]
cells = ["mcml_buf_1"]
fixture = """
vfixture fixture_vdd 0 1.2
"""
