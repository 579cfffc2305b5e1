drop: damage_3_bias_on_vss
