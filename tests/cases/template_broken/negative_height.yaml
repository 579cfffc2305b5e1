set: {height: -7.56}
expect: "'height' must be > 0"
