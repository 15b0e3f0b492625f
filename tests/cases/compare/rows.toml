# rows of a made-up configuration for tests/test_scripts.py
include = "tests/cases/compare/rows_locked.toml"

[[spec]]
name = "gain"
figure = "loop.gain_db"
max = -3
