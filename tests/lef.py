import re
import tomllib

from conftest import ROOT

CONFIG = tomllib.loads((ROOT / "signoff" / "sg13g2_mcml.toml").read_text())

# the configuration's drawn row cells, so that a cell added later is covered
ROW_CELLS = [cell for cell in CONFIG["library"]["cells"]
             if not any(table.get("name") == cell and table.get("row") is False
                        for table in CONFIG.get("cell", []))]


def read(text):
    """PIN rects by name and OBS rects of one macro, each as (layer, x0, y0, x1, y1)."""
    blocks = re.findall(r"^\s*PIN (\S+)\s*\n(.*?)^\s*END \1\s*$", text, re.M | re.S)
    if not blocks:
        raise ValueError("no PIN in the LEF")
    blocks += [("", body) for body in re.findall(r"^\s*OBS\s*\n(.*?)^\s*END\s*$", text, re.M | re.S)]
    pins = {}
    obstructions = []
    for name, body in blocks:
        layer = None
        rects = []
        for line in body.splitlines():
            words = line.strip().rstrip(" ;").split()
            if words[:1] == ["LAYER"]:
                layer = words[1]
            elif words[:1] == ["RECT"]:
                if len(words) != 5 or layer is None:
                    raise ValueError(f"{name or 'OBS'}: garbled RECT '{line.strip()}'")
                rects.append((layer, *map(float, words[1:])))
        if not name:
            obstructions.extend(rects)
        elif not rects:
            raise ValueError(f"pin {name} has no RECT")
        else:
            pins[name] = rects
    return pins, obstructions
