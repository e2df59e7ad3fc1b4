* mode inputs held low through the controller's output resistance
rfast fast 0 10k
rslope0 slope0 0 10k
rslope1 slope1 0 10k
rslope2 slope2 0 10k
rslope3 slope3 0 10k
rcurv0 curv0 0 10k
rcurv1 curv1 0 10k
rcurv2 curv2 0 10k

* ALIVE drives one input of the controller
calive alive 0 5f
