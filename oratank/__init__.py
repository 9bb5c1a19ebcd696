# Oratank measurement code
