set: {device_zones.nmos.y_top: 1.6}
expect: "'device_zones.nmos.y_top' 1.6 closer than NW.d"
