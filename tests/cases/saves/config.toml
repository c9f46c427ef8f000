include = "tests/cases/saves/library.toml"

[[cell]]
name = "core"
extracted = "tests/cases/saves/core_extracted.spice"
