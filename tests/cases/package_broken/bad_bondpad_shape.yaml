# A bondpad shape the kit's PCell does not draw.
set:
  package.ring.bondpad.shape: round
expect: "'shape' must be one of ('square', 'octagon')"
