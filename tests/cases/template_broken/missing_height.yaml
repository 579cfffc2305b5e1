# drop the slice height
drop: height
expect: "missing key 'height'"
