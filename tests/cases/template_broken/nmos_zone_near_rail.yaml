set: {device_zones.nmos.y_bottom: 0.42}
expect: "'device_zones.nmos.y_bottom' 0.42 closer than pSD.j"
