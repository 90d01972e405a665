# NEWEL bench and measurement code
