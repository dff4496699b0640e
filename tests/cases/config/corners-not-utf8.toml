瑛彴㈰䌵ㅟ㡶崰�