name: broken
rails: {met1_width: 0.48, li1_width: 0.17}
