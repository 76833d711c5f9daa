include = ["signoff/parts/rows.toml"]
