poly.2: {value: "0.21um", what: poly spacing}
