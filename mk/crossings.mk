# Every bench at the crossings of the supply, temperature and process ranges, outside CI

CROSSINGS_CONFIG := signoff/crossings.toml
CROSSINGS_JOBS ?= 3

.PHONY: crossings

crossings: all flow
	signoff run $(CROSSINGS_CONFIG) -j $(CROSSINGS_JOBS)
