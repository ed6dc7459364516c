
* receiver transfer, pad swept from 0 V to {{iovdd}} V with the driver off
dc vpad 0 {{iovdd}} {{receiver_step}}
wrdata receiver.txt v(p2c)
