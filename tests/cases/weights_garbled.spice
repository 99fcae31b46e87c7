{"cdac": [1, 2,
  "top b7 
