* zirc elmore delay of a wire
.include {wire}

* unit ac voltage at the near end, far end open, so v(far) is the transfer function
V1 near 0 DC 0 AC 1
X1 near far {subckt}

.options noopac
.save v(far)
.ac lin 1 {frequency} {frequency}
.end
