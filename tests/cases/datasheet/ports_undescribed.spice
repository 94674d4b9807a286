* Ports:
*   vinp vinn      differential input
.subckt macro vinp vinn vout
.ends
