"""kuntap measurement and bench code."""
