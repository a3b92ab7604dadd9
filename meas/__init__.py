# Measurement scripts
