# Spikel bench tools
