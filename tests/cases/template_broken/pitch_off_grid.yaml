set: {width_pitch: 0.5}
expect: "'width_pitch' 0.5 is not a multiple of the kit's CoreSite width"
