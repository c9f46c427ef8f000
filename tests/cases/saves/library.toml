[library]
cells = ["inv", "core"]
schematic = "tests/cases/saves/{cell}.spice"
