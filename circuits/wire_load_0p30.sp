* estimated wire load on every local net, doubled for sign-off
.param cwire=0.3f
