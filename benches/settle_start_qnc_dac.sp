.ic v(xdac.held7)={vdd} v(xdac.notheld7)=0 v(xdac.held6)=0 v(xdac.notheld6)={vdd}
+ v(xdac.held5)=0 v(xdac.notheld5)={vdd} v(xdac.held4)=0 v(xdac.notheld4)={vdd}
+ v(xdac.held3)=0 v(xdac.notheld3)={vdd} v(xdac.held2)=0 v(xdac.notheld2)={vdd}
+ v(xdac.held1)=0 v(xdac.notheld1)={vdd} v(xdac.held0)=0 v(xdac.notheld0)={vdd}
