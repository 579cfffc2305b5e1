set: {bias.layer: Metal1}
expect: "'bias.layer' must be Metal2 or higher"
