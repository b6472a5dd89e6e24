# Bus and column inputs on the left edge, the lines to the switches or the pixels on the right
set_io_pin_constraint -direction input -region left:*
set_io_pin_constraint -direction output -region right:*
