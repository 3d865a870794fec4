# Logic layout picture: the kit's layer table

## Cause

The first picture of the routed logic came out as a white square with a few pin labels. The kit's
KLayout layer table gives every layer a near-white colour and a solid fill, so at 640 pixels the
stacked layers covered the routing. The next attempt came out black on white because the last
argument of `save_image_with_options` asks for a monochrome image.

## Fix

flow/layout.py sets its own colours for the die outline, the cell boundaries and the metals M2 to
M7, hatched and transparent, and asks for a colour image. M1 is left out, since inside the cells it
hides the routing above it.
