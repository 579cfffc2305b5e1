# An unknown key in the package section: refused, named with its file.
set:
  package.colour: red
expect: "unknown key 'colour'"
