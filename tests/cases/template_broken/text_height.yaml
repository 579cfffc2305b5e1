set: {height: "tall"}
expect: "'height' must be int/float"
