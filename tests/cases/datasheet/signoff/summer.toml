include = "signoff/summer.limits.toml"
