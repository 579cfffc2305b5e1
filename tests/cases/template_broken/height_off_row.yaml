set: {height: 5.0}
expect: "'height' 5.0 is not a multiple of the kit's CoreSite row height"
