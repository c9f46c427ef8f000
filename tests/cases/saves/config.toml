include = "tests/cases/saves/library.toml"

[vars]
core_view = "extracted"

[[cell]]
name = "core"
extracted = "tests/cases/saves/core_$core_view.spice"
