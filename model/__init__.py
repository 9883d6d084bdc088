# Phenda behavioural models
